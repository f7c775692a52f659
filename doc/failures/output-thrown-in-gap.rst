Amplifier output thrown to a rail in the gap
============================================

Seen
----
Between the early sampling edge and the start of amplification the stage-1 output fell
to 0 V, and the amplifier then had to slew up to 1.2 V, which took 30 ns at ss_cold.

Cause
-----
The output stage was enabled as soon as the auto-zero ended. The summing node floats from
then on, and the bottom-plate switches kick it by tens of millivolts, so the open-loop
amplifier drove its output to a rail until the feedback closed.

Fix
---
The ring amplifier has an enable (``en``, ``en_n``) from the amplification phase that
holds vcp at vdd and vcn at vss until the feedback closes, and the stage resets its output
to VCM while sampling.
