.subckt ota1 vdd vss inp inn outp outn vcm vbp vbpc vbnc p1 p1b p2 p2b pd cmfb cmctl rst rstb ch1 ch1b ch2 ch2b

* TAIL
* The tail feeds the pair through a switch that opens in power-down, because the wide tail alone leaked
* 46 nA there at ff_hot, and 14 nA behind this switch. The switch sits at the tail's drain, where its drop
* of about 19 mV at ss_cold costs only headroom. It is long, because a short switch leaks as much as the tail.
xtail feed vbp vdd vdd sg13_lv_pmos w=180u l=0.5u ng=45                   ; 45 bias units, 112.5 uA, for the slew of 2.85 pF Cs1
xtailsw tail pd feed vdd sg13_lv_pmos w=80u l=0.5u ng=10                  ; 8 um fingers, since with 10 um the settling bench lost its operating point at ss_cold

* INPUT PAIR
* The pair has a well of its own, tied to the tail, so that body effect doesn't eat the tail's headroom at ss_cold.
xinp dp gp tail tail sg13_lv_pmos w=216u l=0.5u ng=27                     ; as wide as the tail current asks, to stay near weak inversion
xinn dn gn tail tail sg13_lv_pmos w=216u l=0.5u ng=27                     ; 8 um fingers, since with 6 um the settling bench lost its operating point at ss_cold

* NMOS MIRRORS
xdp dp dp vss vss sg13_lv_nmos w=18u l=0.5u ng=18                         ; 1 um fingers, as in the reference copy
xdn dn dn vss vss sg13_lv_nmos w=18u l=0.5u ng=18
xmp mp dp vss vss sg13_lv_nmos w=18u l=0.5u ng=18                         ; B = 1, so the pair's gm sets the bandwidth
xmn mn dn vss vss sg13_lv_nmos w=18u l=0.5u ng=18
xcasnp outp vbnc sp vss sg13_lv_nmos w=60u l=0.5u ng=12                   ; wide, to keep sp high at ff_hot
xcasnn outn vbnc sn vss sg13_lv_nmos w=60u l=0.5u ng=12

* PMOS SOURCES
* cmfb and cmctl are joined outside the cell. Keeping them apart lets a testbench open the common-mode loop
* at the pins, which an extracted netlist still has.
xsrcp tsp cmctl vdd vdd sg13_lv_pmos w=72u l=0.5u ng=18                   ; 56 uA
xsrcn tsn cmctl vdd vdd sg13_lv_pmos w=72u l=0.5u ng=18
xcaspp outp vbpc tp vdd sg13_lv_pmos w=48u l=0.5u ng=12
xcaspn outn vbpc tn vdd sg13_lv_pmos w=48u l=0.5u ng=12

* CHOPPER
* The inputs are swapped at the pair's gates and the outputs at the cascodes' sources, where the nodes are low
* impedance and the switches carry only DC, so neither adds a pole in the integrator's loop. Both swaps move
* the pair's, the mirrors' and the sources' offset and flicker noise to half the clock rate.
xchip gp ch1 inp vss sg13_lv_nmos w=2u l=0.13u
xchin gn ch1 inn vss sg13_lv_nmos w=2u l=0.13u
xchxp gn ch2 inp vss sg13_lv_nmos w=2u l=0.13u
xchxn gp ch2 inn vss sg13_lv_nmos w=2u l=0.13u
xchmp sp ch1 mp vss sg13_lv_nmos w=9u l=0.13u ng=3                       ; scaled with the output branch, about 10 mV at ss_cold
xchmn sn ch1 mn vss sg13_lv_nmos w=9u l=0.13u ng=3
xchmxp sn ch2 mp vss sg13_lv_nmos w=9u l=0.13u ng=3
xchmxn sp ch2 mn vss sg13_lv_nmos w=9u l=0.13u ng=3
xchsp tp ch1b tsp vdd sg13_lv_pmos w=18u l=0.13u ng=3                    ; scaled with the output branch, about 10 mV at ss_cold
xchsn tn ch1b tsn vdd sg13_lv_pmos w=18u l=0.13u ng=3
xchsxp tn ch2b tsp vdd sg13_lv_pmos w=18u l=0.13u ng=3
xchsxn tp ch2b tsn vdd sg13_lv_pmos w=18u l=0.13u ng=3

* CMFB SENSE
* The sources' gates put only about 0.75 pF on cmfb, so in p2 these alone close the common-mode loop at
* about 27 MHz, and in p1 the switched capacitors correct about 40% of the error a cycle.
xccp outp cmfb cap_cmim w=19.6u l=19.6u                                  ; 0.58 pF
xccn outn cmfb cap_cmim w=19.6u l=19.6u

* CMFB SWITCHED CAPACITORS
* Each is refreshed to vcm - cmref in p2 and shared with the sense capacitors in p1, while OTA1 only holds.
xcsp ap bp cap_cmim w=19.6u l=19.6u
xcsn an bn cap_cmim w=19.6u l=19.6u
xsapn ap p1 outp vss sg13_lv_nmos w=1u l=0.13u
xsapp ap p1b outp vdd sg13_lv_pmos w=1u l=0.13u
xsbpn bp p1 cmfb vss sg13_lv_nmos w=1u l=0.13u
xsbpp bp p1b cmfb vdd sg13_lv_pmos w=1u l=0.13u
xrapn ap p2 vcm vss sg13_lv_nmos w=1u l=0.13u
xrapp ap p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
xrbpn bp p2 cmref vss sg13_lv_nmos w=1u l=0.13u
xrbpp bp p2b cmref vdd sg13_lv_pmos w=1u l=0.13u
xsann an p1 outn vss sg13_lv_nmos w=1u l=0.13u
xsanp an p1b outn vdd sg13_lv_pmos w=1u l=0.13u
xsbnn bn p1 cmfb vss sg13_lv_nmos w=1u l=0.13u
xsbnp bn p1b cmfb vdd sg13_lv_pmos w=1u l=0.13u
xrann an p2 vcm vss sg13_lv_nmos w=1u l=0.13u
xranp an p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
xrbnn bn p2 cmref vss sg13_lv_nmos w=1u l=0.13u
xrbnp bn p2b cmref vdd sg13_lv_pmos w=1u l=0.13u

* HOLDING LOAD
* A differential capacitor joins the outputs in p1 only, which brings the holding phase's crossover down to
* the integrating phase's. It floats in p2 and keeps its charge, so it draws none in the steady state.
xhpn outp p1 hp vss sg13_lv_nmos w=30u l=0.13u                            ; wide, since it passes 0.55 V at ss_cold
xhpp outp p1b hp vdd sg13_lv_pmos w=30u l=0.13u
xhnn outn p1 hn vss sg13_lv_nmos w=30u l=0.13u
xhnp outn p1b hn vdd sg13_lv_pmos w=30u l=0.13u
xch hp hn cap_cmim w=17.1u l=17.1u                                        ; 0.44 pF

* CMFB REFERENCE
* A ninth of an output branch, its sinks split between dp and dn, its source diode-connected through the
* cascodes. cmref is the gate voltage at which the sources carry what the NMOS side sinks, and it is both the
* preset and the switched capacitors' reference.
xrefmp refsink dp vss vss sg13_lv_nmos w=1u l=0.5u
xrefmn refsink dn vss vss sg13_lv_nmos w=1u l=0.5u
xrefsw refcas pdb refsink vss sg13_lv_nmos w=2u l=0.13u                   ; open in power-down, where the copy drew tail leakage
xrefnc cmref vbnc refcas vss sg13_lv_nmos w=8u l=0.5u ng=2
xrefpc cmref vbpc reftop vdd sg13_lv_pmos w=6u l=0.5u ng=2
xrefsrc reftop cmref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2                ; 6 uA

* CMFB PRESET
* While the integrators are reset their outputs are held at vcm, which hides the common-mode error from the
* CMFB. Holding cmfb at cmref then leaves every CMFB capacitor near its steady charge when rst falls.
xprn cmfb rst cmref vss sg13_lv_nmos w=2u l=0.13u
xprp cmfb rstb cmref vdd sg13_lv_pmos w=2u l=0.13u

* POWER DOWN
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff cmctl pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends ota1
