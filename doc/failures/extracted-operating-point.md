# Operating points with the extracted OTA1

Seen: with the merged extracted OTA1 in `signoff/demwake.toml`, two decks lost their operating point.

- The stability bench at ss_cold: Newton, gmin stepping and source stepping all failed, the bias
  block's nodes went to NaN, and the transient operating point stopped with 'timestep too small'.
- The wake bench at tt: the operating point fell through to the transient one, whose second pass (after
  d_cosim's first events) stopped with 'timestep too small'.

Cause: not a change of circuit. The merged netlist is the schematic's 38 devices with extracted junction
areas and wiring capacitors, which carry no DC path. Dropping Magic's `pre_layout=0` from every device,
a parameter that the kit's MOS wrappers declare and never read, let the stability deck converge at
ss_cold with the same figures, so the failure comes from how ngspice orders the expanded devices, and
these decks' operating points are near the edge of what its Newton steps find.

Tried on the stability deck at ss_cold, none of which converged: itl1 = 1000, gminsteps and srcsteps of
50, rshunt = 1e10, gmin = 1e-11, abstol = 1e-10, vntol = 1e-5, and node sets on the bias block alone or
on the OTA outputs and inputs. A transient operating point with a supply ramp converged to a wrong state
(OTA1 noise of 44 uV), because the deck's 1 GH DC paths are open over any transient.

Fix:

- `tools/merge_fingers.py` leaves out `pre_layout`, with a test. The stability deck converges at all
  three corners.
- The wake deck sets its transient operating point to a 10 ns first step (`optran 1 1 1 10n 10u 0`),
  which converged at every corner in short runs of the operating point; iref and pd then take the
  circuit into power-down before the wake-up that the bench measures.

Risk left: another change of the netlist could move the stability deck's operating point again. A
failed operating point stops the run and fails its rows, so it can't pass unseen.
