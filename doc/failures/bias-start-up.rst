Shared bias started too slowly for the start-up row
===================================================

Seen
----
With the replica-chain bias (the attempts record's candidate A) the start-up bench gave no code within one of 150 in the ten
clock edges after edge 0, at tt and at ss_cold. At tt the codes read 191 from edge 5 to
edge 8 and then 156 and 154, and at ss_cold 191 up to edge 10.

Cause
-----
``vbp`` carries the gates of the 72 source units of the six amplifiers and 2.7 pF of
decoupling, about 10 pF in all. From 0 V only the vbp diode's current, a quarter of the
chain current (1.8 uA at tt, 0.7 uA at ss_cold), discharges it. In a deck of the bias alone
with the 72 source units as its load and the 1 us ramp of the start-up bench, the sources
came within 5 % of their current 3.6 us after the ramp began at tt, and not within 5 us at
ss_cold.

Fix
---
A kick in that candidate's ``ringamp_bias`` pulls vbp down while one vbp unit carries less
than half a copy of the quarter current, and lets go above it. In the same deck the sources
then came within 5 % by 2.2 us at tt and ss_cold and by 1.8 us at ff, 85 C, 1.9 V. The
start-up row read 8 cycles at ss_cold on the schematic, and 6, 6, 8 and 7 cycles at tt,
ss_hot, ss_cold and ff_cold with stage 1 drawn and extracted. The rest of the wait is the
error amplifier, whose small tail charges the sink gates at about 0.5 V/us, and the vbp
diode's own time constant of about 0.7 us. Shorter source units (1.5 / 2) with half the
decoupling shortened that time constant but raised settling at ss_hot to 0.26 mV and up to
1.04 mV over five seeds, and did not lower the start-up count, so they were not kept.
