Attempts at missed limits
=========================

Each attempt names what was changed and what it gave. The figures are from the schematic,
from ``signoff sim signoff/thrush_ring.toml BENCH --corner C -j 1`` on a copy of the
project with the change applied.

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
