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

Seen later
----------
With the figures moved to the post script, the settling error at ff_cold read 2.2 mV while
the residue had been flat to 10 uV from 30 ns on.

Cause
-----
The residue was read at the 50 % crossing of the stage-2 sampling edge, and then at its
90 % crossing, by linear interpolation. The simulator takes that edge in one 0.1 ns step,
and the stage-2 switches and comparators kick r1 by about 20 mV within it, so the
interpolation mixed part of the kick into the reading.

Fix
---
The residue at the sampling instant is the last simulator point before the edge leaves 90 %
of vdd. A test of the post script holds a kick inside the edge and checks that it is not
read.
