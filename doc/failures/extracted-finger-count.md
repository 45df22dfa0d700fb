# Extracted OTA1 simulated finger by finger

Seen: Magic's netlist of the drawn OTA1 has 538 devices against the schematic's 38. The extracted
ota1_dc bench took 12 to 19 minutes of CPU a corner against about 1 minute, and the 40-cycle loop
bench with the extracted OTA1 took 293 s at tt against 91 s. Put into every whole-circuit bench, that
would have taken CI far past its 12,000 s of CPU.

Cause: each finger of each PCell, and every shorted dummy, is a device of its own in the extraction,
and the PSP model's evaluation sets the cost of a run.

Fix: `make extracted` merges the parallel fingers of Magic's netlist into multi-finger devices
(`tools/merge_fingers.py`), drops devices whose four terminals share one net, and keeps every
extracted capacitor. The loop bench at tt then took 95 s, and the extracted ota1_dc gain moved by at
most 0.03 dB (47.903 to 54.49 dB from Magic's netlist, 47.925 to 54.514 dB merged).
