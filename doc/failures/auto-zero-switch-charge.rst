The converter read two codes low just above code edges at tt, 85 C, 1.7 V
==========================================================================

Seen
----
The staircase row places each level at the centre of its code, where a transfer error of up
to 1.5 LSB still reads within one code, so it could not show an offset between 1 LSB and 1.5
LSB. A second staircase places its 20 levels 0.05 LSB above the lower edges of their codes
(``benches/staircase_edges.sp``, row staircase_edges of ``signoff/crossed.toml`` at
tt_hot_low). With stage 1's ring amplifier at the sizes of commit 16beeb8, drawn and
extracted, ``signoff sim signoff/crossed.toml staircase_edges --corner tt_hot_low`` of
2026-12-21 read two codes low at 12 of the 20 levels (2 LSB, against 1). On the drawn stage
of commit ce6ae64, whose second stage and bias NMOS had since been widened, every level read
exactly one code low (1 LSB). So the transfer sat between 0.05 LSB and 1.05 LSB below ideal
there, with a margin that this bench cannot tell.

Cause
-----
The stages' offsets add up with one sign at that corner. In the settling bench at
tt_hot_low on ce6ae64 the stage-1 residue ended 4.1 mV to 5.7 mV below 2 vin - VDAC,
about half an LSB at the input, and the later stages add offsets of the same sign. Most of
stage 1's share comes from the auto-zero switch: its PMOS is the smallest low-threshold
device (0.42 / 0.35 um) and carries about twice the channel charge of the 0.42 / 0.15 um
NMOS, so when the pair opens it leaves positive charge on g. The loop then rests with the
summing node low, and the residue ends low by twice that. In scratch copies of the settling
deck at tt_hot_low with stage 1's extracted netlist edited, the auto-zero NMOS at 0.42 / 0.35
raised the residue by 1.65 mV, and at 1.0 / 0.15 by 5.2 mV, which centred it (-0.6 mV to
+1.1 mV). The summing-node switch's NMOS at 0.42 / 0.35 raised it by 0.45 mV and at 1.0 / 0.15
by 1.65 mV.

Fix
---
The ring amplifier takes the auto-zero NMOS width as a parameter (waz), and stage 1 draws it
0.7 um wide, so its charge cancels part of the PMOS's. In the stage deck (``signoff sim
signoff/thrush_ring.toml stage``, stage 1 extracted) stage 1's residue offset went from -4.27
mV to -1.54 mV at tt, -2.90 to -0.75 mV at ss_hot, -1.84 to +0.22 mV at ss_cold and -5.41 to
-1.91 mV at ff_cold. The edge staircase still reads one code low at every level at
tt_hot_low. Wider NMOSs (1.0 um and 1.3 um) moved the transfer further, and at 1.3 um met
the edge staircase at ff, 85 C, 1.7 V too, but they also moved the inputs that stage 6 sees
in the stage deck, whose gain-error fit then rose above the listed figure at tt; the
attempts record gives each. At ff, 85 C, 1.7 V the edge staircase reads 2 LSB with the kept
width, which ``signoff/pending`` lists under the staircase row there.
