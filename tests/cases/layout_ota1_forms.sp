* Test case for tools/netlist.py: a small ota1 with continuation lines, comments, scaled sizes and an absent ng
.subckt ota1 vdd vss inp inn outp outn

* PAIR
xinp dp inp tail
+ tail sg13_lv_pmos w=48u l=0.5u ng=8                  ; split over a continuation line
xinn dn inn tail tail sg13_lv_pmos
+ w = 48u
* a comment line between continuations
+ l=0.5u ng=8

* LOAD
xdp dp dp vss vss sg13_lv_nmos w=4u l=500n ng=4
XSW OUTP P1 OUTN VSS SG13_LV_NMOS W=1U L=0.13U         ; no ng
xcc outp outn cap_cmim w=16u l=16u
.ends ota1
