.subckt bias vdd vss iref pd vbp1 vbp2 vbpc

* POWER-DOWN INVERTER
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE STACK
* The iref pin doubles as the NMOS cascode bias (vbnc of the OTAs). The upper diode lifts it so that
* each copy's lower device sits near the reference's drain voltage, and no extra branch has to start.
xrefc iref iref vbn vss sg13_lv_nmos w=40u l=0.5u ng=4     ; iref about 0.25 V above vbn
xref vbn vbn vss vss sg13_lv_nmos w=10u l=1u ng=4         ; fingers as wide as the copies, to match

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

* POWER-DOWN PULLS
xoffr iref pd vss vss sg13_lv_nmos w=2u l=0.13u             ; shunts the bench's iref
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
xoffp1 vbp1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffp2 vbp2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffp3 vbpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias
