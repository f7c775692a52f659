Ring amplifier in relaxation oscillation
========================================

Seen
----
The first ring amplifier (input inverter 1 um / 0.5 um at about 3 uA, bias pair with a
6 um NMOS) oscillated in the stage-1 MDAC at tt with 0.5 V peak to peak and a 40 ns period
instead of settling. This came from a plain ngspice harness of the MDAC with ideal phase
sources, before the benches existed.

Cause
-----
The input inverter took about 6 ns to swing v1, and vcn rose through the 6 um bias NMOS
over about 10 ns. By the time the output stage turned round, the output had overshot
by 0.15 V. Every cycle repeated the same overshoot.

Fix
---
Minimum-length inverters in the first and second stages, with the input inverter at
tens of microamps, and a shorter bias NMOS (2 um). The internal nodes then follow within a
nanosecond, and the loop comes to rest with the output devices in weak inversion.
