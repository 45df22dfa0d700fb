* CLOCKS
* Stopped with p1 and p1d high, as the operating point needs, until the deck's time clocks; p1 first falls
* 90 ns after it.
vp1 p1_s 0 pulse({vdd} 0 {clocks+90e-9} 0.5n 0.5n 104.8125n 195.3125n)
rp1 p1_s p1 50
vp1d p1d_s 0 pulse({vdd} 0 {clocks+92e-9} 0.5n 0.5n 102.8125n 195.3125n)
rp1d p1d_s p1d 50
vp2 p2_s 0 pulse(0 {vdd} {clocks+97.66e-9} 0.5n 0.5n 89.5n 195.3125n)
rp2 p2_s p2 50
vp2d p2d_s 0 pulse(0 {vdd} {clocks+97.66e-9} 0.5n 0.5n 91.5n 195.3125n)
rp2d p2d_s p2d 50

* MACRO, MID-SCALE INPUT
vinp inp_s 0 0.55
rinp inp_s inp 1k
vinn inn_s 0 0.55
rinn inn_s inn 1k
xdut vdda 0 inp inn vrefp vrefn vcm vcmi iref p1 p1d p2 p2d pd rst dout demwake
cdout dout 0 20f

* With pd and rst low at the operating point the CMFB nodes have no DC path. 1 Tohm from every node
* gives them one, at about 1 pA each.
.options rshunt=1e12

* Relaxed, with the same wake figures as trtol = 7 alone at tt with the chopper and OTA1's schematic, in
* 242 s of CPU against 388 s.
.include bench/relaxed.inc

.control
set num_threads=1
* With the extracted OTA1 the operating point at tt fell through to ngspice's transient one, whose default
* 100 ns first step then failed ('timestep too small'). A 10 ns step converges at every corner.
optran 1 1 1 10n 10u 0
save p1 en pd valid vdda i(vdda) xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2 @n.xdut.xbias.xp1.nsg13_lv_pmos[ids]
tran 0.5n $&stop 0 2n
let ibias = @n.xdut.xbias.xp1.nsg13_lv_pmos[ids]
let idda = -i(vdda)
set wr_singlescale
set wr_vecnames
wrdata wake.txt p1 en pd valid idda vdda ibias xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2
.endc
