.subckt ota2 vdd vss inp inn outp outn vcm vbp vbpc vbnc p1 p1b p2 p2b pd cmfb cmctl rst rstb

* TAIL
xtail tail vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2                       ; two bias units, 5 uA

* INPUT PAIR
xinp dp inp tail tail sg13_lv_pmos w=20u l=1.5u ng=4                      ; area for flicker noise
xinn dn inn tail tail sg13_lv_pmos w=20u l=1.5u ng=4

* NMOS MIRRORS
* The diodes lead OTA2's flicker noise, which falls with their length at a given current. 1.5 um is as
* long as the mirror pole allows: at 2 um the phase margin at ff_hot fell to 61.6 deg.
xdp dp dp vss vss sg13_lv_nmos w=1u l=1.5u
xdn dn dn vss vss sg13_lv_nmos w=1u l=1.5u
xmp sp dp vss vss sg13_lv_nmos w=3u l=1.5u ng=3                            ; B = 3
xmn sn dn vss vss sg13_lv_nmos w=3u l=1.5u ng=3
xcasnp outp vbnc sp vss sg13_lv_nmos w=10u l=0.5u ng=2
xcasnn outn vbnc sn vss sg13_lv_nmos w=10u l=0.5u ng=2

* PMOS SOURCES
* cmfb and cmctl are joined outside the cell. Keeping them apart lets a testbench open the common-mode loop
* at the pins, which an extracted netlist still has.
* The CMFB holds cmfb at vbp plus the output common-mode error, so the sources must carry what the mirrors
* sink at cmctl = vbp. Five 4/1 um fingers do so within 7 mV of output common mode at every corner, where
* 12 um at 1.5 um length left it 43 to 74 mV low.
xsrcp tp cmctl vdd vdd sg13_lv_pmos w=20u l=1u ng=5                        ; 7.5 uA at cmctl = vbp
xsrcn tn cmctl vdd vdd sg13_lv_pmos w=20u l=1u ng=5
xcaspp outp vbpc tp vdd sg13_lv_pmos w=12u l=0.5u ng=3
xcaspn outn vbpc tn vdd sg13_lv_pmos w=12u l=0.5u ng=3

* CMFB SENSE
* The CMFB capacitors are sized against the sources' gate load on cmfb, which sets the part of the
* common-mode error that each cycle corrects after the reset.
xccp outp cmfb cap_cmim w=12.6u l=12.6u
xccn outn cmfb cap_cmim w=12.6u l=12.6u

* CMFB SWITCHED CAPACITORS
* Each is refreshed to vcm - vbp in p2 and shared with the sense capacitors in p1, while OTA2 only holds.
xcsp ap bp cap_cmim w=12.6u l=12.6u
xcsn an bn cap_cmim w=12.6u l=12.6u
xsapn ap p1 outp vss sg13_lv_nmos w=1u l=0.13u
xsapp ap p1b outp vdd sg13_lv_pmos w=1u l=0.13u
xsbpn bp p1 cmfb vss sg13_lv_nmos w=1u l=0.13u
xsbpp bp p1b cmfb vdd sg13_lv_pmos w=1u l=0.13u
xrapn ap p2 vcm vss sg13_lv_nmos w=1u l=0.13u
xrapp ap p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
xrbpn bp p2 vbp vss sg13_lv_nmos w=1u l=0.13u
xrbpp bp p2b vbp vdd sg13_lv_pmos w=1u l=0.13u
xsann an p1 outn vss sg13_lv_nmos w=1u l=0.13u
xsanp an p1b outn vdd sg13_lv_pmos w=1u l=0.13u
xsbnn bn p1 cmfb vss sg13_lv_nmos w=1u l=0.13u
xsbnp bn p1b cmfb vdd sg13_lv_pmos w=1u l=0.13u
xrann an p2 vcm vss sg13_lv_nmos w=1u l=0.13u
xranp an p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
xrbnn bn p2 vbp vss sg13_lv_nmos w=1u l=0.13u
xrbnp bn p2b vbp vdd sg13_lv_pmos w=1u l=0.13u

* CMFB PRESET
* While the integrators are reset their outputs are held at vcm, which hides the common-mode error from the
* CMFB. Holding cmfb at vbp then leaves every CMFB capacitor at its steady charge when rst falls.
xprn cmfb rst vbp vss sg13_lv_nmos w=1u l=0.13u
xprp cmfb rstb vbp vdd sg13_lv_pmos w=1u l=0.13u

* POWER DOWN
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.5u                              ; long, off in power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff cmctl pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends ota2
