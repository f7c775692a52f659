Stage 6 rang under mismatch
===========================

Seen
----
In the stability bench at ss_cold with five mismatch samples, the stage-6 loop rang with up
to 9.9 mV in the last 20 ns of amplification in one sample, and up to 5.4 mV with one MIM
unit added to its output.

Cause
-----
Stage 6 drives only the three flash comparators, about 40 fF, so its loop crosses over at a
higher frequency than the loops of stages 3 to 5, which drive the next stage's 100 fF.

Fix
---
Two MIM units (100 fF) load the stage-6 output in the core and in the benches that build
stage 6, so it sees the load of the stages before it. The stage-6 loop then stayed under
0.1 mV in the same samples.
