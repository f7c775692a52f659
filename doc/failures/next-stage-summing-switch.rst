Next stage's summing switch held the residue back at ss_hot
===========================================================

Seen
----
Settling at ss_hot read 1.22 mV against 1.2 mV, and up to 2.83 mV over five seeds, although
stage 1's own loop had come to rest. In a copy of the settling deck that saved the output
devices' currents, the output NMOS of stage 1 still carried 5.6 uA 10 ns into amplification
and 0.31 uA at 40 ns, as if it drove several picofarads, and the residue crept down through
the whole window.

Cause
-----
Stage 2 samples the residue while its summing-node switch pulls its top plates back to VCM.
Each step of the residue kicks that node, about 0.57 V at the start of a conversion, and it
relaxes through the 0.42 um low-threshold switch with a time constant of 10 ns to 15 ns at
ss_hot. Stage 1 must supply the charge that flows while it relaxes, so its residue follows
that time constant instead of its own loop's.

Fix
---
The summing-node switches of stages 2 to 6 are four times wider (1.68 / 0.15 and
1.68 / 0.35). With the drawn stage 1, settling read 0.17 mV at ss_hot and 0.45 mV at ss_cold.
Wider switches inject more charge when they open, so the widths stay equal: a PMOS half the
NMOS moved the stage offsets by +5 mV to +11 mV. The attempts record lists the variants.
