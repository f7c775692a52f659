Replica-chain bias moved the converter's offset past the staircase rows
======================================================================

Seen
----
With the replica-chain bias (candidate A of the attempts record) in every stage, wider
summing switches in stages 2 to 6 and stage 1 redrawn, a whole run read 2 LSB in the locked
staircase rows at ss_hot and ss_cold and in the 10 MS/s row, every level below its ideal
code, where the first cut reads 1 LSB and 0 LSB. Settling with the drawn stage 1 read
1.46 mV at ss_hot against 0.10 mV on the schematic. A more compact amplifier layout and
summing switches trimmed for offset brought settling at ss_hot to 0.71 mV and the tt
staircase to 0 LSB, but left 2 LSB at ss_cold and ff_cold and raised settling at ss_cold to
1.94 mV.

Cause
-----
The second stage comes to rest where M2N carries the source current, so its trip follows the
NMOS alone while the auto-zero stores the input inverter's trip. At ss_cold stage 1 rests
4.0 mV below its auto-zero level at the gate, which puts its residue 8.2 mV low, and the
later stages add to it. The first drawing of the larger amplifier put 16 fF on vcp and 12 fF
on x, against the 2.5 fF and 1 fF that the schematic stages carry, which lengthened the tail
at the ends of the range.

Fix
---
None yet. The first cut's amplifier stays in the product, because it meets the staircase rows
that the candidate misses, until a bias also holds the rest point at the slow corners.
