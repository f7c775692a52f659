Phase line coupled into the summing node
========================================

Seen
----
Simulated from its first extraction, stage 1 had a residue offset about 4 mV more negative
than its schematic at tt, and its 40 ns settling error rose from 0.04 mV to 0.57 mV.

Cause
-----
The extraction showed 0.87 fF from pse_n and 0.39 fF to pse on the summing node, next to
the summing-node switch. As pse falls and pse_n rises, the difference lands on the floating
node. The bottom-plate nets bs and bf also ran through the shared bus and carried 73 fF and
49 fF, and the top-plate straps coupled the summing node 11 fF to each of them.

Fix
---
The summing-node switch pair moved into a cell of its own beside C_AZ, with the VCM
terminals between the summing node and the phase gates. bs and bf left the bus for lines of
their own under the array, and each top plate is reached by one via instead of a full metal
4 cover. Both couplings fell under 0.04 fF, bs and bf to 39 fF and 21 fF, and the settling
error at tt to 0.04 mV.
