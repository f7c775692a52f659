Noise bench operating point
===========================

Seen
----
The noise bench as planned (1 TOhm from the stage output to the summing node) cannot
set the amplifier's input bias.

Cause
-----
The input inverter's gate sits behind C_AZ, so a path to the summing node does not reach
it at DC. The gate's DC level is then set only by the leakage of the open auto-zero switch,
which leaves the input inverter at its own trip point and the output stage either fully on
or fully off, as the design review warned.

Fix
---
The bench-only 1 TOhm path goes from the output to the gate node ``xs1.xamp.g``, and the
sampling phases are driven 0.3 V beyond the rails so that the auto-zero switch leaks
several decades less than that path. A 15 nA load on the output makes one output device
carry the current at the edge of the stage-1 dead zone. In the operating point at tt and
85 C the output NMOS carries 19 nA and the PMOS 34 nA.
