.subckt bias vdd vss iref pd vbp1 vbp2 vbpc

* POWER-DOWN INVERTER
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.5u                 ; long, off in power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE STACK
* The iref pin doubles as the NMOS cascode bias (vbnc of the OTAs). It stands I*R above vbn, so each
* cascode leaves its mirror device about 0.25 V at every corner, where two stacked diodes spread by 0.3 V.
xrref iref vbn vss rppd w=0.5u l=52u                        ; 27 kohm
xrefc vbn iref mid vss sg13_lv_nmos w=20u l=0.5u ng=4
xref mid vbn vss vss sg13_lv_nmos w=10u l=1u ng=4           ; fingers as wide as the copies, to match

* NMOS COPIES, 2.5 UA EACH
xn1 n1 vbn vss vss sg13_lv_nmos w=2.5u l=1u
xn1c vbp1 iref n1 vss sg13_lv_nmos w=5u l=0.5u
xn2 n2 vbn vss vss sg13_lv_nmos w=2.5u l=1u
xn2c vbp2 iref n2 vss sg13_lv_nmos w=5u l=0.5u
xn3 n3 vbn vss vss sg13_lv_nmos w=2.5u l=1u
xn3c vbpc iref n3 vss sg13_lv_nmos w=5u l=0.5u

* PMOS DIODES
* A sg13_lv_pmos w=4u l=0.5u unit at vbp1 or vbp2 carries 2.5 uA.
xp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xp2 vbp2 vbp2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xp3 vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=2u               ; vbpc about 0.25 V below vbp

* DECOUPLING
* Each DAC step lifts OTA1's tail node, and through the tail's gate overlap it pushed vbp1 up by 0.2 V,
* starving the tail just when the integrator slews. 1 pF to vdd holds vbp1 within a few mV.
xdec1 vbp1 vdd cap_cmim w=25.8u l=25.8u                    ; 1 pF
xdec2 vbp2 vdd cap_cmim w=25.8u l=25.8u
xdecc vbpc vdd cap_cmim w=18.2u l=18.2u                    ; 0.5 pF
xdecn iref vss cap_cmim w=18.2u l=18.2u

* POWER-DOWN PULLS
xoffr iref pd vss vss sg13_lv_nmos w=2u l=0.13u             ; shunts the bench's iref
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
xoffp1 vbp1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffp2 vbp2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffp3 vbpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias
