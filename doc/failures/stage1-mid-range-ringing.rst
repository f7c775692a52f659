The drawn stage 1 rang at ss_cold when its residue ended mid-range
==================================================================

Seen
----
With stage 1 extracted, at ss_cold, the stage-1 residue was a decaying oscillation of about
9 ns period whenever it ended between 0.9 V and 1.1 V after a lower-threshold decision (inputs
0.60 V to 0.70 V). In ``signoff sim signoff/stage1.toml stage1_settling --corner ss_cold`` on
the drawn stage of commit 16beeb8, with the mid-range inputs added to the bench, its error
40 ns into amplification was 1.61 mV at vin 0.66 V and 1.18 mV at 0.64 V. In a scratch copy of
that deck with only the mid-range inputs, the largest error from 40 ns to the sampling
instant reached 2.09 mV at vin 0.6158 V. The residues near the ends of the range, which were
all that the settling and stability benches held, settled within 0.45 mV.

Cause
-----
The output stage of the ring amplifier rested with too much current at ss_cold for the delay
that the drawn stage's wiring adds inside the loop. The gap between vcp and vcn is the drop
that the second stage's current makes across the bias pair, and that current follows the input
inverter's trip current: in an operating-point deck of the schematic amplifier alone with its
loop closed at 0.9 V (a scratch deck, not in the project), it was 4.0 uA at ss_cold against 38
uA at ff, 85 C, 1.9 V, so the gap spanned 0.26 V to 1.07 V and the rest current 0.31 uA at
ss_cold to 0.11 uA at ff, 85 C, 1.9 V. At ss_cold that left the output devices both conducting
at rest, with no dead zone to damp the loop. Extraction adds about 9 fF on v1 and 11 fF on vcp
and vcn; in the scratch copy, taking those capacitors out of the extracted netlist brought the
largest error after 40 ns from 2.09 mV to 0.74 mV and 0.69 mV, while taking out the 3.4 fF
between g and v1, which acts as Miller compensation across the input inverter, raised it to 6.6
mV. Residues near the ends of the range do not ring because the output device that pulls is
then near triode.

The same spread leaves the output stage with its least current at ff, 85 C, 1.9 V, where the
residue crept near 0.3 V.

Fix
---
The bench first: the settling bench (and the stage-1 row's deck, which shares its body) now
also holds 0.90 V, 0.60 V, 0.6158 V, 0.64 V and 0.66 V, whose residues end between 0.9 V and
1.02 V. On the drawn stage as it was, the row then read 1.61 mV at ss_cold.

Stage 1's ring amplifier has a second stage 1.5 times as wide (2.25 um and 1.125 um) and a
bias NMOS twice as wide (1.26 / 1). The wider second stage drives vcp and vcn faster, and the
wider bias NMOS keeps the gap from growing where the second-stage current is large. In the
stage deck of the ``make test`` of 2026-12-21 on commit 6995d8f (stage 1 extracted), stage 1's
rest current is 0.21 uA at tt, 0.20 uA at ss_hot, 0.22 uA at ss_cold and 0.12 uA at ff_cold,
against 0.28, 0.21, 0.31 and 0.20 uA before. Stages 2 to 6 are unchanged. The layout table of
stage 1 carries the same sizes, and DRC and LVS are clean. In the same run the stage-1 row
reads 0.09 mV at tt, 0.13 mV at ss_hot, 0.46 mV at ss_cold and 0.19 mV at ff_cold, and the
ringing under mismatch at ss_cold, 0.21 mV to 0.89 mV over the five samples, meets its row.
Twelve more inputs, whose residues end from 0.45 V to 1.40 V, were run in a scratch copy of
the settling deck on the extracted netlist of that run: at most 0.38 mV at 40 ns and 0.67 mV
from 40 ns to the sampling instant at ss_cold, and at most 0.11 mV at 40 ns at tt, ss_hot and
ff_cold.

Widening the second stage alone met ss_cold but let the residue creep at ss_hot and ff_cold,
widening the pair with it rang more, and lengthening the bias PMOS or adding Miller
capacitance between g and v1 traded one corner for another; the attempts record lists each
change with its figures. At sf, 0 C, 1.7 V, where the output stage rests with the least
current, the pull-up to 1.5 V is slower with the kept sizes (signoff/pending).
