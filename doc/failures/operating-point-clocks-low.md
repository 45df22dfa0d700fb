# Operating point fails with p1 low

Seen: at ss_cold the operating point of an OTA with its CMFB did not converge when the clocks
started low. gmin and source stepping both failed.

Cause: with p1 and p2 both low every CMFB switch is open, so the switched capacitors and OTA1's
holding capacitor leave floating nodes.

Fix: every bench starts p1 and p1d high, and the wake and powerdown benches stop their clocks with
p1 high. The circuit is unchanged.
