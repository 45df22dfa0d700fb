# OTA1's holding switches netlisted as one finger, drawn as ten

Seen: when `layout/ota1.py` began to take its devices from `cells/ota1.sp`, its check that every
device splits into whole PCell units stopped on the four switches of OTA1's holding load (xhpn, xhpp,
xhnn, xhnp). The schematic gave them w=20u l=0.13u with no ng, one 20 um finger. The layout's own table
had drawn them as ten 2 um fingers, and the extracted and merged netlist carried ng=10.

Cause: the layout's table was typed from the schematic by hand and the finger count was written only
there. LVS did not see the difference, because netgen merges parallel fingers before it compares
devices, so every signoff run of OTA1 passed.

Fix: the four lines in `cells/ota1.sp` carry ng=10, as drawn and as extracted, and the layout script
now reads every device's size and finger count from the schematic and stops on any device that does
not split into whole units. The GDS drawn from the mended schematic is the same as before (empty
XOR), and so is the extracted netlist. Only runs on OTA1's schematic (`--schematic`) see the change.
