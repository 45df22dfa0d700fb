* Test case for tools/netlist.py: ota1 cut off before its end
.subckt ota1 vdd vss inp inn outp outn
xinp dp inp tail tail sg13_lv_pmos w=48u l=0.5u ng=8
xinn dn inn tail tail sg13_lv_pmos w=48u
