# OTA1's output common mode after the integrator reset

Seen: on the wake bench valid rose at 6.64 us at every corner, but OTA1's output common mode (sampled
at the falls of p1) left its 10 mV band for the last time at 7.12 us at ss_cold, 4.00 us at tt, 3.80
us at ff_hot and 6.14 us at ss_passives_bcs. When rst fell it stepped by 14 mV at tt and by 58 mV at
ss_cold, counted from its final value, and it came back by 15% of the error a cycle at tt and 9% at
ss_cold. At ss_cold valid therefore rose before the first integrator had settled.

Cause, found with a copy of the wake deck outside the tree that also wrote cmfb (cm1), vbp1, the
switched capacitors' plates, the current in the integrator's reset switches and the bias lines:

- The preset held cmfb at vbp, but the common-mode loop settles with cmfb 9.3 mV above vbp at tt, 12.8
  mV at ss_cold and 6.5 mV at ff_hot. vbp is set by 0.5 um diodes and the sources are 2.5 um long, so
  the two do not track. With cmfb at vbp the sources gave about 6 uA more than the NMOS side sank at
  tt, and the reset switches took the difference.
- When rst fell, cmfb had to move to its settled value with its charge fixed. With about 10 pF of source
  gate on cmfb against 4.4 pF of sense capacitance, the output common mode moved by about 3.3 times the
  gate step. The switched capacitors, referred to vbp as well, then returned it to vcm plus the same
  offset by Cs/(Cs + Ccc) = 0.15 of the error a cycle. The gate load does not slow this step, because
  the loop through the sense capacitors holds cmfb while the charge is shared.
- At ss_cold the 1 um preset switch, which passes about 0.6 V there, let cmfb lag vbp by 16 to 29 mV
  while the bias ramped, which left it above the settled gate. The sources then gave less than the NMOS
  side sank, and through the 4 um reset switches (about 15 kohm at vcm there) the outputs sat 27 to 58 mV
  below vcm before the release. The switched capacitors' own 1 um switches brought the correction down
  to 9% a cycle.
- While rst was high, vbp1 also charged the 14 pF on cmfb through the preset, so the bias took 3.6 us to
  settle and vbp1 was still moving when rst fell.

Fix: a half copy of one output branch sets a new node, cmref, inside OTA1. Its sinks are two fingers on
dp and two on dn (half of one side's mirror), and its 37-finger source (half of one output source) is
diode-connected through cascodes like those of the outputs. cmref replaces vbp both as the preset and as
the switched capacitors' reference, so cmfb starts from the voltage that the loop settles to, and the
output common mode now settles at vcm. The preset switch grew from 1 to 8 um.

The copy must be close. At ss_cold every millivolt between cmref and the settled gate leaves about 12 mV
of output common mode at the release, from the reset switches' resistance and the gate load. A quarter
copy would need 18.5 source fingers, and in an OTA1-alone deck at the three corners 18 fingers put cmref
1.5 to 2.8 mV low and 19 fingers 1.0 to 1.4 mV high. The half copy, on the final extraction in the same
deck, lies 0.1 mV (tt), 0.2 mV (ss_cold) and 0.6 mV (ff_hot) from the settled cmfb. Two mismatch draws
of the whole circuit at ss_cold (scratch wake deck, seeds 2 and 3) had OTA1's common mode settled at 2.24
and 2.04 us, with steps of 3 and 2 mV at the release.

Tries on the wake bench in the scratch deck (the earlier extraction with the new devices added from the
schematic), giving the time at which OTA1's common mode last left its band:

| reference and preset | tt | ss_cold |
|---|---|---|
| vbp, 1 um preset switch (before) | 4.00 us | 7.12 us |
| quarter copy, 19 source fingers (11 uA), 4 um preset switch | 1.26 us | 4.78 us |
| half copy (22 uA), 4 um preset switch | | 2.82 us |
| half copy, 8 um preset switch | 1.07 us | 2.24 us |

In power-down the preset holds cmref at vdd, and the copy's sinks still carried 19 nA each at ff_hot, so
the copy drew 37 nA (0.4385 uA in all against 0.3998 uA). A 4 um switch on pdb between its sinks and
its cascode opens it there, and the powerdown bench now reads 0.4032 uA. In operation the switch lowers
the sinks' drain voltage by 5 to 11 mV, which moves their current by well under 1%.

The copy costs about 23 uA, so power at tt went from 268 to 293 uW, and the cell grew from 107.6 x 230.6 um to
107.6 x 259.1 um. OTA1's phase margin fell by 1.3 to 1.5 degrees, most likely from the copy's sinks on
dp and dn.

With the drawn and extracted OTA1 the wake bench reads as follows. The bias now settles within 1.1 us,
because vbp1 no longer drives cmfb, and OTA2's common mode, which still has the vbp preset, is the last
to settle at ss_cold.

| corner | bias | OTA1 | OTA2 | valid |
|---|---|---|---|---|
| tt | 0.87 us | 1.07 us | 0.09 us | 6.64 us |
| ss_cold | 1.07 us | 2.43 us | 3.80 us | 6.64 us |
| ff_hot | 0.87 us | 0.87 us | 0.09 us | 6.64 us |
| ff_hot_low | 0.87 us | 0.87 us | 0.09 us | 6.64 us |
| ss_passives_bcs | 0.87 us | 2.24 us | 3.80 us | 6.64 us |
| ff_passives_wcs | 0.87 us | 0.87 us | 0.09 us | 6.64 us |
