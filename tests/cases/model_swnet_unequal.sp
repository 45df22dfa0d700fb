* Test case for model/blocks.py: the switch network's capacitor units, Cf2 unequal between the sides
.subckt swnet sp sn
xcs1p b1p a1p cap_cmim w=31.6u l=31.6u
xci1p0 v1p x1p cap_cmim w=31.6u l=31.6u
xci1p1 v1p x1p cap_cmim w=31.6u l=31.6u
xci1p2 v1p x1p cap_cmim w=31.6u l=31.6u
xci1p3 v1p x1p cap_cmim w=31.6u l=31.6u
xci1p4 v1p x1p cap_cmim w=31.6u l=31.6u
xcs2p b2p a2p cap_cmim w=12.85u l=12.85u
xci2p0 v2p x2p cap_cmim w=12.85u l=12.85u
xci2p1 v2p x2p cap_cmim w=12.85u l=12.85u
xcf0p sp f0p cap_cmim w=6.3u l=6.3u
xcf1p0 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p1 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p2 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p3 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p4 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p5 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p6 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p7 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p8 sp f1p cap_cmim w=6.3u l=6.3u
xcf1p9 sp f1p cap_cmim w=6.3u l=6.3u
xcf2p0 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p1 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p2 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p3 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p4 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p5 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p6 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p7 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p8 sp f2p cap_cmim w=6.3u l=6.3u
xcf2p9 sp f2p cap_cmim w=6.3u l=6.3u
xcs1n b1n a1n cap_cmim w=31.6u l=31.6u
xci1n0 v1n x1n cap_cmim w=31.6u l=31.6u
xci1n1 v1n x1n cap_cmim w=31.6u l=31.6u
xci1n2 v1n x1n cap_cmim w=31.6u l=31.6u
xci1n3 v1n x1n cap_cmim w=31.6u l=31.6u
xci1n4 v1n x1n cap_cmim w=31.6u l=31.6u
xcs2n b2n a2n cap_cmim w=12.85u l=12.85u
xci2n0 v2n x2n cap_cmim w=12.85u l=12.85u
xci2n1 v2n x2n cap_cmim w=12.85u l=12.85u
xcf0n sn f0n cap_cmim w=6.3u l=6.3u
xcf1n0 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n1 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n2 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n3 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n4 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n5 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n6 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n7 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n8 sn f1n cap_cmim w=6.3u l=6.3u
xcf1n9 sn f1n cap_cmim w=6.3u l=6.3u
xcf2n0 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n1 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n2 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n3 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n4 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n5 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n6 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n7 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n8 sn f2n cap_cmim w=6.3u l=6.3u
xcf2n9 sn f2n cap_cmim w=3.15u l=3.15u
.ends swnet
