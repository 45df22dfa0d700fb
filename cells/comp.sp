.subckt comp vdd vss inp inn clk d db pd

* SUPPLY HEADER
* The comparator's supply is cut in power-down, where its minimum-length devices leaked 53 nA at ff_hot.
* A long header leaks about a third of a short one of the same drive. The decoupling capacitor gives each
* decision its charge, so the header only refills it.
xhdr vddc pd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xdecc vddc vss cap_cmim w=26u l=26u

* TAIL
xtail tail clk vddc vdd sg13_lv_pmos w=8u l=0.13u ng=4

* INPUT PAIR
xinp sn inp tail vdd sg13_lv_pmos w=32u l=0.26u ng=16    ; wide for integration gain, which divides down the latch pairs' offset
xinn sp inn tail vdd sg13_lv_pmos w=32u l=0.26u ng=16

* CROSS-COUPLED PAIRS
xlatpn outn outp sn vdd sg13_lv_pmos w=8u l=0.26u ng=4
xlatpp outp outn sp vdd sg13_lv_pmos w=8u l=0.26u ng=4
xlatnn outn outp vss vss sg13_lv_nmos w=4u l=0.5u ng=2    ; long for matching
xlatnp outp outn vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* RESET
xrstsn sn clk vss vss sg13_lv_nmos w=1u l=0.26u
xrstsp sp clk vss vss sg13_lv_nmos w=1u l=0.26u
xrston outn clk vss vss sg13_lv_nmos w=1u l=0.26u
xrstop outp clk vss vss sg13_lv_nmos w=1u l=0.26u

* OUTPUT BUFFERS
* Two inverters separate outp and outn from the latch, whose gates load them unequally
* by its state. Driven directly, the latch flipped a repeated 1 mV decision at ff_hot.
* The losing output rises about halfway before it falls back, so the first inverter
* switches high and the second low.
xbufp1p outpb outp vddc vdd sg13_lv_pmos w=1u l=0.13u
xbufp1n outpb outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xbufp2p s outpb vddc vdd sg13_lv_pmos w=1u l=0.13u
xbufp2n s outpb vss vss sg13_lv_nmos w=1u l=0.13u
xbufn1p outnb outn vddc vdd sg13_lv_pmos w=1u l=0.13u
xbufn1n outnb outn vss vss sg13_lv_nmos w=0.3u l=0.13u
xbufn2p r outnb vddc vdd sg13_lv_pmos w=1u l=0.13u
xbufn2n r outnb vss vss sg13_lv_nmos w=1u l=0.13u

* NOR SR LATCH
xnordp1 dm r vddc vdd sg13_lv_pmos w=4u l=0.13u
xnordp2 d db dm vdd sg13_lv_pmos w=4u l=0.13u
xnordn1 d r vss vss sg13_lv_nmos w=1u l=0.13u
xnordn2 d db vss vss sg13_lv_nmos w=1u l=0.13u
xnordbp1 dbm s vddc vdd sg13_lv_pmos w=4u l=0.13u
xnordbp2 db d dbm vdd sg13_lv_pmos w=4u l=0.13u
xnordbn1 db s vss vss sg13_lv_nmos w=1u l=0.13u
xnordbn2 db d vss vss sg13_lv_nmos w=1u l=0.13u
.ends comp
