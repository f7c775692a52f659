Second-stage auto-zero lost the dead zone at ss_cold
====================================================

Seen
----
A second coupling capacitor between v1 and the gates of the second stage, with the gates
shorted to the middle of the bias pair during auto-zero, brought the amplifier's rest point
to 0.1 mV to 0.2 mV of its auto-zero level in the stage deck at tt. The stage-6 loop then
rang at ss_cold with 7 mV, and up to 35 mV in mismatch samples, and settling reached 1.8 mV
at ss_cold and 3.1 mV at ff_cold. With a longer second stage the loops rang at ss_cold with
14 mV to 190 mV in every variant tried.

Cause
-----
The self-biased second stage sits at one edge of its dead zone rather than in its middle,
and at ss_cold the pair's drop then leaves no margin, so the output devices share a class-AB
current and the three-stage loop has no stable rest.

Fix
---
None taken. The second stage is driven from v1 directly.
