# Bias resistor read as a plain resistor outside signoff

Seen: a plain ngspice run of the whole circuit stopped at the bias block with "incomplete or empty
netlist" on the line of the 27 kohm reference resistor. Runs through signoff were not affected.

Cause: the rppd resistor is a kit subcircuit, but its instance was named `rref`, so ngspice took it
for a bare resistor with no value. signoff renames subcircuit instances in the netlist it writes,
which hid the slip.

Fix: the instance is `xrref`.
