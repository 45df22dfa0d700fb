# Power-down current of the minimum-length logic

With the clocks stopped and pd high, the macro drew 0.40 uA from vdda at ff_hot (1.32 V, 85 C), twice
the specification's stretch of 0.2 uA. A transient of the powerdown bench with a 0 V source in front
of every transistor's supply terminal (`make leakage`, `tools/leakage.py`) put 172 nA in the clock
buffers, 67 nA in the comparator, 35 nA in the DAC gating, 29 nA in the chop clock and 9 nA in the
output buffer, all of them minimum-length devices that kept one device off between vdd and vss. The
bias block drew 33 nA through its NMOS copies, whose two long devices were both off, and the OTAs 43 nA.

Two facts of the kit set the fix. An sg13_lv_pmos leaks 4.3 nA/um at 0.13 um and 0.33 nA/um at
0.5 um, but an sg13_lv_nmos leaks more as it gets longer (1.9 nA/um at 0.13 um, 13 nA/um at 0.5 um),
so longer channels help only the PMOS. Two minimum-length devices off in series leak 0.40 nA (NMOS)
and 1.2 nA (PMOS) against 1.9 and 4.3 nA alone.

Fix:

- pd now forces the switch network's gates into one state (every switch open, the reset closed, the
  comparator in reset, chop state 1) whatever the clock pins hold. Each gate's off device then sits
  on a rail cut in power-down: vddh through a 64/0.5 um PMOS header under outputs held low, vssf
  through a 16/0.13 um NMOS footer under outputs held high.
- The comparator runs from its own rail behind a 48/0.5 um header, with 1 pF to hold each decision's
  charge (decision time at ss_cold 1.38 to 1.47 ns against 2 ns).
- The power-down inverters of the bias block and OTA2 have 0.5 um PMOS.

The powerdown bench then read 0.148 uA at ff_hot. Foot switches under the bias copies took it to
0.114 uA but cost the stability bench its operating point at a crossing, so they were removed
(`bias-foot-operating-point.md`). The gates whose edges open switches, the comparator's clock and the
chop phases later went back to vdd and vss (`held-rails-timestep-collapse.md`), which leaves 0.171 uA
(`make leakage`).
