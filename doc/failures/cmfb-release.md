# Output common mode collapses when rst falls

Seen: in the first whole-circuit run, OTA1's output common mode dropped from 0.52 V to 0.13 V when
rst fell, its virtual grounds went to -30 mV, and the common mode took about ten cycles to return.

Cause: the integrator reset holds each output at vcm through a switch, so the CMFB saw no error
during rst and its control node was still at the value left by the operating point (0.92 V against
0.78 V). Released, the output sources were nearly off.

Fix: a transmission gate holds each OTA's CMFB node at its vbp while rst is high. With the outputs
at vcm this leaves every CMFB capacitor at its steady charge, and the common mode now stays within
10 mV of its final value across the release.

An earlier run showed the same symptom for a different reason: the top level had left the OTAs'
cmfb and cmctl pins on separate nets. They are one net in the top level.
