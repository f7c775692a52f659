Long-channel input inverter in relaxation oscillation
=====================================================

Seen
----
With the input inverter and the second stage at 0.35 um or 0.5 um, as scaled replicas of each
other, the ring amplifier's rest point fell within 0.2 mV of its auto-zero level at ten
corners in a DC sweep, and its gain error below 0.01 %. In the settling bench the stage-1
residue then rang with a 12 ns period and about 100 mV amplitude, and missed by 50 mV at tt
(0.35 um) and 180 mV (0.5 um).

Cause
-----
Near its final value the amplifier only turns its output stage off once v1 has swung back
across the second stage's range. A long input inverter delivers a small current for a small
error at g, so v1 turned round after several nanoseconds while the output stage kept slewing,
and each overshoot repeated.

Fix
---
The input inverter stays at minimum length. The rest point is improved in the second stage
and the output stage instead, and the remaining offset is recorded in the attempts record.
