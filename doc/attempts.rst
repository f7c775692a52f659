Attempts at missed limits
=========================

Each attempt names what was changed and what it gave. The figures are from the schematic,
from ``signoff sim signoff/thrush_ring.toml BENCH --corner C -j 1`` on a copy of the
project with the change applied, unless a line says otherwise.

First-stage settling (row settling, 1.2 mV at 40 ns)
----------------------------------------------------

=== ================================================ ====== ====== ======= =======
No. Change                                           tt     ss_hot ss_cold ff_cold
=== ================================================ ====== ====== ======= =======
1   first cut: MBN 0.42 / 2, stage-1 wo = 4          1.51   5.39   18.0    9.02
2   MBN 0.42 / 1.5 (smaller dead zone)               0.72   3.22   18.0    8.86
3   MBN 0.42 / 1.5 and stage-1 wo = 5                0.72   2.40   19.0    8.81
=== ================================================ ====== ====== ======= =======

Attempt 2 was kept. The whole signoff run with it gave 0.71, 3.23, 17.3 and 10.6 mV.
At tt only, three more changes were tried on attempt 1 and dropped: stage-1 wo = 5 alone
(1.00 mV), a second stage with twice the current and MBN 0.42 / 1 (4.27 mV), and wi = 6
(1.89 mV).

What the runs show: at ss_cold the worst conversions leave residues of 1.46 V and 1.17 V,
and near the top of the range the output PMOS has about 0.2 V across it at 1.7 V, so the
loop creeps for the whole window. At ff_cold the output comes within a few tens of millivolts of its final value in about
10 ns and then approaches it through the dead zone, where the output devices carry tens of
nanoamps. The next attempts are an output PMOS whose well follows vcp (less
body effect on the bias PMOS, so vcp can fall further), a low-threshold output PMOS, and a
second stage whose common mode recovers faster.

Ring amplifier stability (row stability, 1 mV peak to peak)
-----------------------------------------------------------

=== ================================================ ====== ====== ======= =======
No. Change                                           tt     ss_hot ss_cold ff_cold
=== ================================================ ====== ====== ======= =======
1   first cut: MBN 0.42 / 2, stage-1 wo = 4          0.85   1.08   5.93    0.17
2   MBN 0.42 / 1.5                                   0.85   0.25   5.93    0.06
3   MBN 0.42 / 1.5 and stage-1 wo = 5                0.85   0.25   5.87    0.06
=== ================================================ ====== ====== ======= =======

The miss is the stage-1 loop at ss_cold with a residue near 1.4 V, for the same reason as
the settling miss at ss_cold. Attempt 2 was kept.

Before the benches existed, the ring amplifier was sized in a plain ngspice harness of the
stage-1 MDAC with ideal phase sources. About 150 variants of inverter lengths and widths,
bias pair lengths, low-threshold devices and output widths were run there at the four
corners. That harness is not part of the project; its lessons are in the design-failure
notes.
