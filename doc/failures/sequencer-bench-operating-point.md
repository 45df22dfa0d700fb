# Sequencer benches' operating point with the larger OTA1

Seen: after OTA1 was resized for noise, the wake and powerdown benches stopped at tt with 'Transient
op failed, timestep too small', after gmin and source stepping had failed. ss_cold and ff_hot still
ran, and so did every bench whose reset comes from a bench source.

Cause: d_cosim holds the sequencer's outputs at 0 for the operating point, so pd and rst are both low
there. The CMFB nodes then have no DC path at all (their switches reach only capacitors, and the
preset is open), and in the wake bench iref was also off until 1 us, leaving an enabled circuit with
no bias current. A scratch run with the old 80/1 um sources converged and one with the new 200/2.5 um
sources did not, so it was marginal before.

Fix:
- Wake bench: iref now flows at the operating point and stops 20 ns after pd has risen, so the
  operating point is the ordinary running state. That was enough for the first resized OTA1, but not
  for the final one, so the bench also has `.options rshunt=1e12` as below. The sleep that the wake
  starts from is the same by 1 us.
- Powerdown bench: `.options rshunt=1e12` gives every node a DC path at about 1 pA. idda in sleep at
  ff_hot moved from 0.38495 to 0.38511 uA, and the bench now also runs at tt (0.0098 uA).
