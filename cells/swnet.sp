.subckt swnet vdd vss inp inn x1p x1n x2p x2n v1p v1n v2p v2n sp sn vrefp vrefn vcm vcmi
+ p1 p1d p2 p2d d db rst rsta rstb ck1 ck1b ck2 ck2b ckc dout ch1 ch1b ch2 ch2b pd

* POWER-DOWN STATE
* pd forces every switch open, the reset closed and the chop state 1, whatever the pins hold. Each gate
* then has a known output, and its off device sits on a rail that is cut in power-down: vddh under
* outputs held low, vssf under outputs held high, where the minimum-length gates leaked 266 nA at
* ff_hot with the clocks stopped. Only gates whose edges close switches use these rails. Every edge that
* opens a switch, so every sampling instant, the comparator's clock and the chop phases, runs from vdd
* and vss. The held state also keeps the inputs and references apart in power-down.
xpdbp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.5u                            ; long, off in power-down
xpdbn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u
xhdr vddh pd vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8               ; long, at equal drive about a third of a short one's leakage
xftr vssf pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=4             ; short, because a longer NMOS leaks more here
xdech vddh vss cap_cmim w=36u l=36u
xdecf vssf vss cap_cmim w=26u l=26u

* CLOCK BUFFERS
xbuf_p1an p1_in p1 p1_as vss sg13_lv_nmos w=1u l=0.13u
xbuf_p1ag p1_as pdb vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p1ap p1_in p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p1aq p1_in pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p1bn ck1 p1_in vss vss sg13_lv_nmos w=4u l=0.13u
xbuf_p1bp ck1 p1_in vddh vdd sg13_lv_pmos w=8u l=0.13u
xbuf_p1cn ck1b ck1 vssf vss sg13_lv_nmos w=4u l=0.13u
xbuf_p1cp ck1b ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u

xbuf_p1dan p1d_in p1d p1d_as vss sg13_lv_nmos w=1u l=0.13u
xbuf_p1dag p1d_as pdb vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p1dap p1d_in p1d vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p1daq p1d_in pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p1dbn ck1d p1d_in vss vss sg13_lv_nmos w=4u l=0.13u
xbuf_p1dbp ck1d p1d_in vddh vdd sg13_lv_pmos w=8u l=0.13u
xbuf_p1dcn ck1db ck1d vssf vss sg13_lv_nmos w=4u l=0.13u
xbuf_p1dcp ck1db ck1d vdd vdd sg13_lv_pmos w=8u l=0.13u

xbuf_p2an p2_in p2 p2_as vss sg13_lv_nmos w=1u l=0.13u
xbuf_p2ag p2_as pdb vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p2ap p2_in p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p2aq p2_in pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p2bn ck2 p2_in vss vss sg13_lv_nmos w=4u l=0.13u
xbuf_p2bp ck2 p2_in vddh vdd sg13_lv_pmos w=8u l=0.13u
xbuf_p2cn ck2b ck2 vssf vss sg13_lv_nmos w=4u l=0.13u
xbuf_p2cp ck2b ck2 vdd vdd sg13_lv_pmos w=8u l=0.13u

xbuf_p2dan p2d_in p2d p2d_as vss sg13_lv_nmos w=1u l=0.13u
xbuf_p2dag p2d_as pdb vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p2dap p2d_in p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p2daq p2d_in pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_p2dbn ck2d p2d_in vss vss sg13_lv_nmos w=4u l=0.13u
xbuf_p2dbp ck2d p2d_in vddh vdd sg13_lv_pmos w=8u l=0.13u
xbuf_p2dcn ck2db ck2d vssf vss sg13_lv_nmos w=4u l=0.13u
xbuf_p2dcp ck2db ck2d vdd vdd sg13_lv_pmos w=8u l=0.13u

* COMPARATOR CLOCK
* The comparator's clock has a buffer of its own, so that the switch load doesn't slow its edge. It is held
* high in power-down, the comparator's reset.
xbuf_pcap pc_ax pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuf_pcaq pc_in p1 pc_ax vdd sg13_lv_pmos w=2u l=0.13u
xbuf_pcan pc_in p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_pcag pc_in pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_pcbn ckc pc_in vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_pcbp ckc pc_in vdd vdd sg13_lv_pmos w=4u l=0.13u

* RESET BUFFER
xbuf_rstap rst_ax pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuf_rstaq rstb rst rst_ax vdd sg13_lv_pmos w=2u l=0.13u
xbuf_rstan rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_rstag rstb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_rstbn rsta rstb vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_rstbp rsta rstb vdd vdd sg13_lv_pmos w=2u l=0.13u

* CHOP CLOCK
* A divide-by-two on the fall of p2 from two clocked stages, each holding its node for half a cycle. The
* chopper then toggles in the gap before p1, clear of the p1 edges of the CMFB, holding load and summer,
* whose joint kick with a toggle at the rise of p1 left an x2-dependent step in x1 (g read -4e-5). rsta
* holds q low, chop state 1 (ch1 high), through power-down and reset, which fixes the first counted cycle.
xchmpa chmx chd vdd vdd sg13_lv_pmos w=1u l=0.13u                       ; master, drives while p2 is high
xchmpb chm ck2b chmx vdd sg13_lv_pmos w=1u l=0.13u
xchmna chm ck2 chmy vss sg13_lv_nmos w=0.5u l=0.13u
xchmnb chmy chd vss vss sg13_lv_nmos w=0.5u l=0.13u
xchspa chsx chm vddh vdd sg13_lv_pmos w=1.5u l=0.13u                     ; slave, a NOR with rsta, drives while p2 is low
xchspb chsy ck2 chsx vdd sg13_lv_pmos w=1.5u l=0.13u
xchspc chq rsta chsy vdd sg13_lv_pmos w=1.5u l=0.13u
xchsna chq ck2b chsz vss sg13_lv_nmos w=0.5u l=0.13u
xchsnb chsz chm vss vss sg13_lv_nmos w=0.5u l=0.13u
xchsnc chq rsta vss vss sg13_lv_nmos w=0.5u l=0.13u
xchdn chd chq vssf vss sg13_lv_nmos w=0.5u l=0.13u
xchdp chd chq vdd vdd sg13_lv_pmos w=1u l=0.13u

* CHOP PHASES
* Two cross-coupled NORs, so a phase rises only after the other has fallen.
xch1na ch1 chq vss vss sg13_lv_nmos w=1u l=0.13u
xch1nb ch1 ch2 vss vss sg13_lv_nmos w=1u l=0.13u
xch1pa ch1x chq vdd vdd sg13_lv_pmos w=3u l=0.13u
xch1pb ch1 ch2 ch1x vdd sg13_lv_pmos w=3u l=0.13u
xch2na ch2 chd vss vss sg13_lv_nmos w=1u l=0.13u
xch2nb ch2 ch1 vss vss sg13_lv_nmos w=1u l=0.13u
xch2pa ch2x chd vdd vdd sg13_lv_pmos w=3u l=0.13u
xch2pb ch2 ch1 ch2x vdd sg13_lv_pmos w=3u l=0.13u
xch1bn ch1b ch1 vss vss sg13_lv_nmos w=1u l=0.13u
xch1bp ch1b ch1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xch2bn ch2b ch2 vss vss sg13_lv_nmos w=1u l=0.13u
xch2bp ch2b ch2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* OUTPUT BUFFER
* Gated by pdb, so dout is low in power-down whatever d was left at.
xbuf_outan dout_in d dout_as vss sg13_lv_nmos w=1u l=0.13u
xbuf_outag dout_as pdb vssf vss sg13_lv_nmos w=1u l=0.13u
xbuf_outap dout_in d vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_outaq dout_in pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_outbn dout dout_in vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_outbp dout dout_in vddh vdd sg13_lv_pmos w=4u l=0.13u

* DAC GATING
* Each reference switch closes on p2d, after d has been latched, so the two of a side never conduct together.
xdac_hpn1 hi_pb ck2d dac_hp_mid vss sg13_lv_nmos w=2u l=0.13u
xdac_hpn2 dac_hp_mid d vssf vss sg13_lv_nmos w=2u l=0.13u
xdac_hpp1 hi_pb ck2d vdd vdd sg13_lv_pmos w=2u l=0.13u
xdac_hpp2 hi_pb d vdd vdd sg13_lv_pmos w=2u l=0.13u
xdac_hnn1 hi_nb ck2d dac_hn_mid vss sg13_lv_nmos w=2u l=0.13u
xdac_hnn2 dac_hn_mid db vssf vss sg13_lv_nmos w=2u l=0.13u
xdac_hnp1 hi_nb ck2d vdd vdd sg13_lv_pmos w=2u l=0.13u
xdac_hnp2 hi_nb db vdd vdd sg13_lv_pmos w=2u l=0.13u
xdac_lpn lo_p hi_nb vss vss sg13_lv_nmos w=2u l=0.13u
xdac_lpp lo_p hi_nb vddh vdd sg13_lv_pmos w=4u l=0.13u
xdac_lnn lo_n hi_pb vss vss sg13_lv_nmos w=2u l=0.13u
xdac_lnp lo_n hi_pb vddh vdd sg13_lv_pmos w=4u l=0.13u

* INPUT SAMPLING, P SIDE
* Cs1 samples on its OTA plate first (ck1 falls before ck1d), so the charge it keeps doesn't depend on u.
* The switches that hold Cs1 in p2 are twice as wide as its R*C asks, because the fall of p2 samples their
* thermal noise with OTA1's.
xs1ipn inp ck1d a1p vss sg13_lv_nmos w=60u l=0.13u ng=6
xs1ipp inp ck1db a1p vdd sg13_lv_pmos w=60u l=0.13u ng=6
xs1gp b1p ck1 vcmi vss sg13_lv_nmos w=19.5u l=0.13u ng=3
xs1vp b1p ck2 v1p vss sg13_lv_nmos w=39u l=0.13u ng=6
xs1hp a1p hi_pb vrefp vdd sg13_lv_pmos w=39u l=0.13u ng=6
xs1lp a1p lo_p vrefn vss sg13_lv_nmos w=19.5u l=0.13u ng=3
xcs1p b1p a1p cap_cmim w=43.5u l=43.5u                   ; Cs1 2.85 pF, for kT/C
xci1p0 v1p x1p cap_cmim w=43.5u l=43.5u                 ; Ci1 five Cs1 units, k1 = 0.2
xci1p1 v1p x1p cap_cmim w=43.5u l=43.5u
xci1p2 v1p x1p cap_cmim w=43.5u l=43.5u
xci1p3 v1p x1p cap_cmim w=43.5u l=43.5u
xci1p4 v1p x1p cap_cmim w=43.5u l=43.5u

* SECOND INTEGRATOR INPUT, P SIDE
xs2ipn x1p ck1d a2p vss sg13_lv_nmos w=5u l=0.13u
xs2ipp x1p ck1db a2p vdd sg13_lv_pmos w=5u l=0.13u
xs2gp b2p ck1 vcmi vss sg13_lv_nmos w=2u l=0.13u
xs2vp b2p ck2 v2p vss sg13_lv_nmos w=2u l=0.13u
xs2cpn a2p ck2d vcm vss sg13_lv_nmos w=5u l=0.13u
xs2cpp a2p ck2db vcm vdd sg13_lv_pmos w=5u l=0.13u
xcs2p b2p a2p cap_cmim w=12.85u l=12.85u                 ; Cs2 0.25 pF
xci2p0 v2p x2p cap_cmim w=12.85u l=12.85u               ; Ci2 two Cs2 units, k2 = 0.5
xci2p1 v2p x2p cap_cmim w=12.85u l=12.85u

* RESONATOR, P SIDE
* Cg takes x2p in p1 and gives it to OTA1's n-side input in p2, so the sum crosses over and x1 falls with x2.
* g = Cg/Ci1 = 4.0e-4 with k2 = 0.5 puts the NTF's zeros near 20 kHz/sqrt(3), the in-band optimum.
xsgipn x2p ck1d agp vss sg13_lv_nmos w=0.5u l=0.13u
xsgipp x2p ck1db agp vdd sg13_lv_pmos w=0.5u l=0.13u
xsggp bgp ck1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xsgvp bgp ck2 v1n vss sg13_lv_nmos w=0.5u l=0.13u
xsgcpn agp ck2d vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsgcpp agp ck2db vcm vdd sg13_lv_pmos w=0.5u l=0.13u
xcgp bgp agp cap_cmim w=1.9u l=1.9u                       ; Cg 5.7 fF

* SUMMER, P SIDE
xf0ipn inp ck1d f0p vss sg13_lv_nmos w=2u l=0.13u
xf0ipp inp ck1db f0p vdd sg13_lv_pmos w=2u l=0.13u
xf0cpn f0p ck2d vcm vss sg13_lv_nmos w=2u l=0.13u
xf0cpp f0p ck2db vcm vdd sg13_lv_pmos w=2u l=0.13u
xcf0p sp f0p cap_cmim w=6.3u l=6.3u                       ; Cf0 60 fF
xf1ipn x1p ck1d f1p vss sg13_lv_nmos w=8u l=0.13u
xf1ipp x1p ck1db f1p vdd sg13_lv_pmos w=8u l=0.13u
xf1cpn f1p ck2d vcm vss sg13_lv_nmos w=8u l=0.13u
xf1cpp f1p ck2db vcm vdd sg13_lv_pmos w=8u l=0.13u
xcf1p0 sp f1p cap_cmim w=6.3u l=6.3u                     ; Cf1 ten Cf0 units, c1 = 10
xcf1p1 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p2 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p3 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p4 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p5 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p6 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p7 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p8 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p9 sp f1p cap_cmim w=6.3u l=6.3u
xf2ipn x2p ck1d f2p vss sg13_lv_nmos w=8u l=0.13u
xf2ipp x2p ck1db f2p vdd sg13_lv_pmos w=8u l=0.13u
xf2cpn f2p ck2d vcm vss sg13_lv_nmos w=8u l=0.13u
xf2cpp f2p ck2db vcm vdd sg13_lv_pmos w=8u l=0.13u
xcf2p0 sp f2p cap_cmim w=6.3u l=6.3u                     ; Cf2 ten Cf0 units, c2 = 10
xcf2p1 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p2 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p3 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p4 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p5 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p6 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p7 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p8 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p9 sp f2p cap_cmim w=6.3u l=6.3u
xsrp sp ck2d vcmi vss sg13_lv_nmos w=4u l=0.13u

* INTEGRATOR RESET, P SIDE
* Each plate of Ci goes to its own common mode, because vcmi differs from vcm.
xr1vp v1p rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xr1xpn x1p rsta vcm vss sg13_lv_nmos w=4u l=0.13u
xr1xpp x1p rstb vcm vdd sg13_lv_pmos w=4u l=0.13u
xr2vp v2p rsta vcmi vss sg13_lv_nmos w=1u l=0.13u
xr2xpn x2p rsta vcm vss sg13_lv_nmos w=2u l=0.13u
xr2xpp x2p rstb vcm vdd sg13_lv_pmos w=2u l=0.13u

* INPUT SAMPLING, N SIDE
* Cs1 samples on its OTA plate first (ck1 falls before ck1d), so the charge it keeps doesn't depend on u.
* The switches that hold Cs1 in p2 are twice as wide as its R*C asks, because the fall of p2 samples their
* thermal noise with OTA1's.
xs1inn inn ck1d a1n vss sg13_lv_nmos w=60u l=0.13u ng=6
xs1inp inn ck1db a1n vdd sg13_lv_pmos w=60u l=0.13u ng=6
xs1gn b1n ck1 vcmi vss sg13_lv_nmos w=19.5u l=0.13u ng=3
xs1vn b1n ck2 v1n vss sg13_lv_nmos w=39u l=0.13u ng=6
xs1hn a1n hi_nb vrefp vdd sg13_lv_pmos w=39u l=0.13u ng=6
xs1ln a1n lo_n vrefn vss sg13_lv_nmos w=19.5u l=0.13u ng=3
xcs1n b1n a1n cap_cmim w=43.5u l=43.5u                   ; Cs1 2.85 pF, for kT/C
xci1n0 v1n x1n cap_cmim w=43.5u l=43.5u                 ; Ci1 five Cs1 units, k1 = 0.2
xci1n1 v1n x1n cap_cmim w=43.5u l=43.5u
xci1n2 v1n x1n cap_cmim w=43.5u l=43.5u
xci1n3 v1n x1n cap_cmim w=43.5u l=43.5u
xci1n4 v1n x1n cap_cmim w=43.5u l=43.5u

* SECOND INTEGRATOR INPUT, N SIDE
xs2inn x1n ck1d a2n vss sg13_lv_nmos w=5u l=0.13u
xs2inp x1n ck1db a2n vdd sg13_lv_pmos w=5u l=0.13u
xs2gn b2n ck1 vcmi vss sg13_lv_nmos w=2u l=0.13u
xs2vn b2n ck2 v2n vss sg13_lv_nmos w=2u l=0.13u
xs2cnn a2n ck2d vcm vss sg13_lv_nmos w=5u l=0.13u
xs2cnp a2n ck2db vcm vdd sg13_lv_pmos w=5u l=0.13u
xcs2n b2n a2n cap_cmim w=12.85u l=12.85u                 ; Cs2 0.25 pF
xci2n0 v2n x2n cap_cmim w=12.85u l=12.85u               ; Ci2 two Cs2 units, k2 = 0.5
xci2n1 v2n x2n cap_cmim w=12.85u l=12.85u

* RESONATOR, N SIDE
xsginn x2n ck1d agn vss sg13_lv_nmos w=0.5u l=0.13u
xsginp x2n ck1db agn vdd sg13_lv_pmos w=0.5u l=0.13u
xsggn bgn ck1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xsgvn bgn ck2 v1p vss sg13_lv_nmos w=0.5u l=0.13u
xsgcnn agn ck2d vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsgcnp agn ck2db vcm vdd sg13_lv_pmos w=0.5u l=0.13u
xcgn bgn agn cap_cmim w=1.9u l=1.9u                       ; Cg 5.7 fF

* SUMMER, N SIDE
xf0inn inn ck1d f0n vss sg13_lv_nmos w=2u l=0.13u
xf0inp inn ck1db f0n vdd sg13_lv_pmos w=2u l=0.13u
xf0cnn f0n ck2d vcm vss sg13_lv_nmos w=2u l=0.13u
xf0cnp f0n ck2db vcm vdd sg13_lv_pmos w=2u l=0.13u
xcf0n sn f0n cap_cmim w=6.3u l=6.3u                       ; Cf0 60 fF
xf1inn x1n ck1d f1n vss sg13_lv_nmos w=8u l=0.13u
xf1inp x1n ck1db f1n vdd sg13_lv_pmos w=8u l=0.13u
xf1cnn f1n ck2d vcm vss sg13_lv_nmos w=8u l=0.13u
xf1cnp f1n ck2db vcm vdd sg13_lv_pmos w=8u l=0.13u
xcf1n0 sn f1n cap_cmim w=6.3u l=6.3u                     ; Cf1 ten Cf0 units, c1 = 10
xcf1n1 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n2 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n3 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n4 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n5 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n6 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n7 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n8 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n9 sn f1n cap_cmim w=6.3u l=6.3u
xf2inn x2n ck1d f2n vss sg13_lv_nmos w=8u l=0.13u
xf2inp x2n ck1db f2n vdd sg13_lv_pmos w=8u l=0.13u
xf2cnn f2n ck2d vcm vss sg13_lv_nmos w=8u l=0.13u
xf2cnp f2n ck2db vcm vdd sg13_lv_pmos w=8u l=0.13u
xcf2n0 sn f2n cap_cmim w=6.3u l=6.3u                     ; Cf2 ten Cf0 units, c2 = 10
xcf2n1 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n2 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n3 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n4 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n5 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n6 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n7 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n8 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n9 sn f2n cap_cmim w=6.3u l=6.3u
xsrn sn ck2d vcmi vss sg13_lv_nmos w=4u l=0.13u

* INTEGRATOR RESET, N SIDE
* Each plate of Ci goes to its own common mode, because vcmi differs from vcm.
xr1vn v1n rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xr1xnn x1n rsta vcm vss sg13_lv_nmos w=4u l=0.13u
xr1xnp x1n rstb vcm vdd sg13_lv_pmos w=4u l=0.13u
xr2vn v2n rsta vcmi vss sg13_lv_nmos w=1u l=0.13u
xr2xnn x2n rsta vcm vss sg13_lv_nmos w=2u l=0.13u
xr2xnp x2n rstb vcm vdd sg13_lv_pmos w=2u l=0.13u

.ends swnet
