Settling bench read the wrong input
===================================

Seen
----
The first settling runs gave residue errors of 17 mV to 19 mV at tt, and the first
conversion after the operating point read 0.015 V for an input of 0.31 V.

Cause
-----
The residue error was taken against the hold node at the start of amplification, after
the bootstrapped switch had opened and disturbed that node by about 10 mV. The first
conversion started from an operating point in which the comparators were latched.

Fix
---
The bench takes vin as stage 1 sampled it, at the falling edge of phi1e, and starts with a
conversion at mid-scale that it does not judge.
