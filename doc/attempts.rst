Attempts at missed limits
=========================

Each attempt names what was changed and what it gave. The figures are from the schematic,
from ``signoff sim signoff/thrush_ring.toml BENCH --corner C -j 1`` on a copy of the
project with the change applied, unless a table says otherwise.

Ring amplifier redesign
-----------------------

The first cut missed settling at ss_hot, the two mismatch rows, and the plan's targets for a
stage's offset (0.5 mV at the summing node) and gain error (0.2 %). Its rest point sat about
-2.2 mV from its auto-zero level at tt and -5.8 mV to +1.7 mV over skewed corners, because
the auto-zero stores only the input inverter's trip point. The changed designs below were
tried in turn. Rows a to c are the three changes of design, d to f are sizing on the kept
design. Rest point and gain error come from a DC sweep of one amplifier with its output held
at 0.35 V, 0.9 V and 1.45 V at ten corners (the four locked ones and six crossings), a
plain ngspice harness outside the project. Settling is the 40 ns error of the settling bench
(the first four inputs in rows a to c, the ends of the range added from row d), stability the
ringing at ss_cold with the stage-6 load of row d, and mismatch the worst of the five
stability_mismatch samples.

=== ====================================================== ============== ============= ============================ ==============
No. Change                                                 Rest point     Gain error    Settling tt / ss_hot /       Stability,
                                                           (mV, 10 crn.)  (worst)       ss_cold / ff_cold (mV)       mismatch (mV)
=== ====================================================== ============== ============= ============================ ==============
0   first cut                                              -5.8 to +1.7   -0.98 %       0.04 / 3.35 / 0.63 / 0.03    0.20, 9.9
a   input inverter and second stage at 0.35 um, scaled     -0.49 to +0.08 -             50.4 / 41.1 / - / -          -
    replicas, output stage at 0.25 um
a2  the same at 0.5 um                                     -0.28 to +0.11 -             180 / 17.7 / - / -           -
b   auto-zero around the whole amplifier, output stage     -              -             21.9 / 47.0 / 37.0 / 2.40    -
    enabled while sampling (residue spread 350 mV at tt)
b2  b with four MIM units on the output while sampling     -              -             0.05 / 1.94 / 14.8 / 3.48    -
    (residue spread 269 mV at tt)
c   second-stage auto-zero: coupling capacitor from v1,    -0.34 to +1.9  -0.12 %       0.06 / 4.17 / 1.80 / 3.06    6.97, 34.6
    gates shorted to the pair's middle while auto-zeroing                                                            (1.37 with
    (no stage-6 load)                                                                                                one unit)
c2  c with a 0.5 um or 1 um second stage, 16 sizes of      -              -             0.34 to 40 / 2.1 to 68 /     14 to 144
    pair and second stage                                                               8.6 to 197 / 0.52 to 11
d   first cut with a 1.5 times wider second stage and      -3.3 to +0.8   -0.88 %       0.04 / 3.37 / 0.77 / 0.03    0.20, 5.4
    pair, one MIM unit on stage 6
e   d with a 2 times wider second stage                    -              -             0.04 / 2.52 / 1.71 / 0.03    1.17
f   d with a high-threshold output PMOS and a 1 um bias    -4.3 to -0.2   -0.25 %       0.04 / 0.82 / 0.99 / 0.05    0.15, 11.4
    NMOS, two MIM units on stage 6 (kept)
=== ====================================================== ============== ============= ============================ ==============

What the runs show. A higher gain ahead of the output stage (a) removes the rest-point
offset and the gain error, but the loop then turns its output stage off too late and
relaxation-oscillates at every corner (see the design-failure notes). Auto-zero around the
whole amplifier (b) oscillates while sampling, as the second review of the plan predicted,
and a matched load on the output while sampling did not cure it. Auto-zero of the second
stage (c) removes the trip-point mismatch between the two inverters, but the self-biased
second stage rests at one edge of its dead zone, which closed at ss_cold. The kept design (f)
sets the rest point and dead zone with the output stage instead: a high-threshold output
PMOS stays off by a wider margin, so the bias NMOS can be shorter and the output NMOS drives
harder near 0.3 V at ss_hot, and the wider second stage returns vcp and vcn sooner after a
slew. It meets settling at every locked corner on the schematic and halves the gain error at
ff, but the rest point still follows the NMOS to PMOS balance (-4.3 mV at fs, 0 C and 1.9 V),
and under mismatch at ss_cold one sample of stage 2 has no dead zone (11.4 mV of ringing).
Those rows stay pending with these figures. In row f the settling figures are from the
schematic of stage 1 without its wire loads (``--schematic``), and the stability figures
from the extracted stage 1 of row d with stages 2 to 6 changed.

Attempts 1 to 6 ran with the first settling bench, which read the residue by interpolation
at the 50 % crossing of the stage-2 sampling edge. That reading mixed in part of the kick
that the stage-2 switches and comparators give while that edge passes (see the
design-failure note on the settling bench), so those settling figures are too high by up to
about 10 mV at ff_cold. Attempts 7 onwards use the present bench, which reads the residue
at the last simulator point before the edge leaves 90 % of vdd.

First-stage settling (row settling, 1.2 mV at 40 ns)
----------------------------------------------------

=== ================================================== ====== ====== ======= =======
No. Change, from the design kept before it             tt     ss_hot ss_cold ff_cold
=== ================================================== ====== ====== ======= =======
1   first cut: MBN 0.42 / 2, stage-1 wo = 4            1.51   5.39   18.0    9.02
2   MBN 0.42 / 1.5 (kept)                              0.72   3.22   18.0    8.86
3   2, with stage-1 wo = 5                             0.72   2.40   19.0    8.81
4   2, with MBP in its own well at vcp                 0.71   3.23   11.8    10.6
5   4, with stage-1 wo = 6                                           9.24
6   4, with MBP low-threshold 0.42 / 0.35 (kept)       0.71   3.24   0.79    10.6
7   6, read before the sampling edge                   0.04   3.21   0.96    0.04
8   7, with MBN low-threshold                          0.05   0.34   13.7    0.04
9   7, with MBN in its own p-well at vcn               0.05   0.42   30.1    0.04
10  8, with MBN 0.42 / 2.5                                    4.21   0.20
11  8, with MBN 0.42 / 3.5                                    4.94   0.33
12  7, with M3N at 0.75 wo                                    1.85   6.14
13  7, with M3N at wo                                         1.16   6.90
=== ================================================== ====== ====== ======= =======

At tt only, three more changes were tried on attempt 1 and dropped: stage-1 wo = 5 alone
(1.00 mV), a second stage with twice the current and MBN 0.42 / 1 (4.27 mV), and wi = 6
(1.89 mV). A low-threshold output PMOS on attempt 4 gave 29.0 mV at ss_cold.

What the runs show: the worst conversions are at the ends of the residue range, where the
output device that must pull has 0.2 V to 0.3 V across it. Attempt 6 gave the output PMOS
enough drive at 1.7 V, which met the row at ss_cold. At ss_hot the output NMOS is short of
drive near 0.3 V. Every change that strengthened it (attempts 8, 9, 12 and 13) also closed
the dead zone at ss_cold, where the loop then oscillated, and lengthening the bias NMOS to
reopen it (attempts 10 and 11) brought ss_hot back above 4 mV. The dead zone of this bias
pair grows with temperature, so one size does not serve both ends. Attempt 7 is the
design, and the row stays pending at ss_hot.

Ring amplifier stability (row stability, 1 mV peak to peak)
-----------------------------------------------------------

=== ================================================== ====== ====== ======= =======
No. Change                                             tt     ss_hot ss_cold ff_cold
=== ================================================== ====== ====== ======= =======
1   first cut: MBN 0.42 / 2, stage-1 wo = 4            0.85   1.08   5.93    0.17
2   MBN 0.42 / 1.5                                     0.85   0.25   5.93    0.06
3   2, with stage-1 wo = 5                             0.85   0.25   5.87    0.06
4   2, with MBP in its own well at vcp                 0.82   0.24   1.94    0.06
5   4, with MBP low-threshold 0.42 / 0.35              0.82   0.24   0.24    0.06
=== ================================================== ====== ====== ======= =======

Attempt 5 met the row at every corner and was kept. With the window ending before the
sampling edge, the whole run gives the figures in the datasheet.

Before the benches existed, the ring amplifier was sized in a plain ngspice harness of the
stage-1 MDAC with ideal phase sources. About 150 variants of inverter lengths and widths,
bias pair lengths, low-threshold devices and output widths were run there at the four
corners. That harness is not part of the project; its lessons are in the design-failure
notes.
