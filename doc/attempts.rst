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

Replica-chain bias with a current-limited second stage
------------------------------------------------------

The second stage was given a current source from a shared bias, ``ringamp_bias``, whose
chain of a diode-connected output PMOS copy, one unit of the pair and a copy of the output
NMOS carries a current that follows ``VDD - |Vtp| - Vtn``. With the pair in each amplifier
carrying a fixed multiple of that current, both output devices rest at a fixed multiple of it
at every corner. The variants below were run in turn on the schematic. Settling is the
settling bench at ss_hot, stability the stability bench at ss_cold, each nominal and over
the five fixed seeds (``signoff sim signoff/thrush_ring.toml settling --corner ss_hot
--samples 5 --schematic``, and the same for stability at ss_cold). Rest current and offset
come from a DC balance of one stage-1 amplifier with its bias, the output held at 0.3 V,
0.9 V and 1.5 V and the gate swept until both output devices carry the same current, at the
nine corners of the crossed-corner record, a plain ngspice harness outside the project. The
offset is the gate's balance point less the input inverter's trip point.

=== ==================================================== ============== =========== ============= =============
No. Change                                               Rest current   Offset at g Settling (mV) Stability (mV)
                                                         (uA, 9 corners (mV)        nominal,      nominal,
                                                         x 3 outputs)               5 seeds       5 seeds
=== ==================================================== ============== =========== ============= =============
a1  sink from the bias on vcn, M2P sets the trip, pair   0.07 to 0.59   -11 to +8   26.3          9.24
    with a 4 um NMOS
a2  sink below a low-threshold M2N switch, 2 um NMOS     0.07 to 0.57   -9 to +10   18.1          1.63
a3  source above a low-threshold M2P switch, M2N sets    0.08 to 0.59   -4 to +7    3.60          2.57
    the trip, two pair units
a4  a3 at half the rest current                          0.04 to 0.36   -5 to +5    6.09          3.72
a5  a3 with a 1.5 um pair NMOS, 3 / 8 and 3 / 4 mirror   0.12 to 0.86   -4 to +4    0.96          2.13
    units
a6  a5 at 1.5 times the rest current, vbp decoupled      0.16 to 1.08   -4 to +5    2.06          2.03
a7  a5 with a 1 um pair PMOS, vbp decoupled              0.13 to 1.03   -5 to +3    1.18, 1.66    1.48, 0.71
                                                                                    to 4.55       to 8.07
a8  a7 with 0.25 um output devices, NMOS at least 1 um   0.15 to 0.86   -4 to +5    1.88          1.05
a9  a8 with three pair units and three times the chain   0.15 to 0.90   -4 to +3    1.69, 0.87    0.29, 0.28
    current                                                                         to 1.42       to 0.93
a10 a9 with a faster start-up of the bias                0.15 to 0.90   -4 to +3
a11 a10 at 1.5 times the rest current                                               1.59          0.51
a12 a10 with the source cut off outside amplification    0.15 to 0.92   -4 to +3    1.65, 0.76    0.19, 0.19
    (taken on)                                                                      to 1.47       to 0.46
a13 a12 with a sink below a low-threshold M2N as well,   0.15 to 0.96   -7 to 0
    both M2P and M2N switches (DC balance only)
=== ==================================================== ============== =========== ============= =============

What the runs show. A sink on vcn (a1, a2) cannot drive the output NMOS: while the sink
draws its current, vcn sits one threshold of the pair NMOS below vcp, and that NMOS, with
its body at ground, holds vcn near its rest level until v1 falls far enough to cut the sink.
A source on vcp (a3 on) has the low-threshold pair PMOS on that side, in its own well, so
vcp does fall far enough to drive the output PMOS. The pull-down then finishes in the same
way the first cut's does: M2N conducts less than the source, the source leaves saturation,
and vcn is held by the saturated pair NMOS, so the last millivolts settle slowly. That tail
sets the settling figure of every variant from a5 on, and neither more nor less rest current
(a4, a6, a11) shortened it. The minimum-width output NMOS of stages 3 to 6 had a mismatch
of about 1.2 in the logarithm of its weak-inversion current, so a7 spread the stage-6 rest
current 30 to 50 times at 3 sigma. At 0.25 um and at least 1 um wide (a8) exp(3 sigma) is
1.4 to 2.0 for every stage. A third pair unit and the source current with it (a9) stopped
the stage-6 tail at ss_cold. The trip of the second stage is M2N's alone, so it follows the
NMOS while the input inverter's trip follows both devices, and the offset at the gate runs
from -4 mV to +3 mV over the nine corners. With a sink on the NMOS side as well (a13) the
trip is set where the two sources' output conductances balance, which moved the offset to
-7 mV at fs, 85 C, 1.7 V, and the pull-down would again meet the vcn clamp of a1 and a2, so
it was not run in the benches.

Bias candidates side by side
----------------------------

Three changes of design were built side by side on the schematic and judged on the same short
benches: settling at ss_hot and stability at ss_cold, each nominal and over the five fixed
seeds, and the stage deck at ff and fs, 85 C, 1.7 V, at ss, 0 C, 1.9 V and at ff, 85 C,
1.9 V (``signoff sim signoff/crossed.toml stage``). Each candidate kept the back-to-back MBP
and MBN and the 0.42 um summing-node switches of the first cut. The rest current's mismatch
is the DC harness's, 50 seeds at ss_cold and ss_hot.

=== ======================================= ============ ============ =========== ============ =================
No. Candidate                               Settling,    Stability,   Gain error  Stage offset Rest current
                                            nom. / seeds nom. / seeds (worst of 4 (mV, 4       exp(3 sigma)
                                            (mV)         (mV)         crossings)  crossings)
=== ======================================= ============ ============ =========== ============ =================
A   replica chain of output PMOS, pair unit 1.65 /       0.19 /       0.87 %      1.2 to 6.9   1.4 to 2.0
    and regulated sink, source above M2P    0.76 to 1.47 0.19 to 0.46
    (a12 above)
B   regulated replica of one third of the   0.68 /       0.35 /       1.11 %      3.0 to 6.4   1.98 to 2.36
    second stage, beta-multiplier reference 0.55 to 0.93 0.20 to 0.64
C   tracking currents from a shared replica 0.77 /       8.65 /       1.57 %      3.0 to 4.2   2.29
    through the pair, switched on v1 (t2)   0.69 to 2.99 7.75 to 8.96
C3  C with a four times wider pair PMOS     1.60 /       1.22 /       1.55 %      1.2 to 12.1  spread 8 to 11
    (t3)                                    0.75 to 1.58 0.84 to 1.92                          over corners
=== ======================================= ============ ============ =========== ============ =================

No candidate met the stage deck's rows at the crossings, and the dead zone of at least one
stage was not read at fs, 85 C, 1.7 V in A and B. B met both short benches as built, and A
missed settling at ss_hot with a slow tail that the next section traces to stage 2's
summing-node switch. With that switch widened in both, A read 0.10 mV (0.14 mV to 0.74 mV
over five seeds) and B 0.16 mV (0.10 mV to 0.53 mV). A was taken on: its gain error at the
crossings is the lower, and its bias holds one regulated loop where B's holds two and a
reference, each with its own start-up and stability to show. C is in the design-failure
notes, and B beside it.

Next-stage summing switch
-------------------------

The residue of a stage settles into the next stage's summing node while that node's switch
pulls it to VCM, so the switch sets how long the stage must supply current. These runs
changed the switch of stages 2 to 6 (``netlist/stage2.sp``, ``netlist/stage3.sp``) on the
first cut's amplifier, with stage 1 extracted: settling at ss_hot and ss_cold, and the stage
offsets of the stage deck at tt.

=== ============================ ============== ============== ===================================
No. NMOS / PMOS (W / L, um)      Settling       Settling,      Stage offsets at tt
                                 ss_hot (mV)    seeds (mV)
=== ============================ ============== ============== ===================================
s0  0.42 / 0.15, 0.42 / 0.35     1.22           -              stage 1 -5.0 mV, stages 2 to 6
    (first cut)                                                -1.7 mV to -2.5 mV
s1  1.68 / 0.15, 1.68 / 0.35     0.17 (0.45 at  0.04 to 0.61   stage 1 -6.3 mV, stages 2 to 6
    (in the product)             ss_cold)                      +1.0 mV to +3.0 mV
s2  1.68 / 0.15, 0.84 / 0.35     -              -              +4.6 mV to +10.9 mV
s3  0.84 / 0.15, 1.26 / 0.35     0.07 (0.43 at  -              stage 1 -5.2 mV, stages 2 to 6
                                 ss_cold)                      -3.5 mV to -4.8 mV
=== ============================ ============== ============== ===================================

In s1 stability_mismatch still missed (stage 2 oscillated in one seed, 1.39 mV), as it did
with the 0.42 um switches. The wider switches inject more charge when they open, and the
NMOS's charge moves the offset upward. s1 moved the stages' offsets upward by about 4 mV, and
the staircase then read 0 LSB at tt, ss_cold and ff_cold and 1 LSB at ss_hot, where the
0.42 um switches give 1, 0, 1 and 1 LSB, so s1 went into the product with the first cut's
amplifier. s3 was taken on with candidate A below, before the staircase had been run with
either.

Candidate A in every stage
--------------------------

Candidate A was taken on with the s3 switches. From 0 V its bias gave no right code
within ten edges of the start-up bench, because the quarter-current copy alone discharged the
10 pF on vbp (see the design-failure note on the bias start-up). A start-up kick fixed it.
Runs on the schematic, ``signoff sim signoff/thrush_ring.toml BENCH --corner C --schematic``:

=== ================================================== ============== ============== ==========
No. Change                                             Settling       Stability      Start-up
                                                       ss_hot, nom. / ss_cold, nom. / ss_cold
                                                       seeds (mV)     seeds (mV)     (cycles)
=== ================================================== ============== ============== ==========
k1  A with s3 switches (no kick)                       0.10 /         0.17 to 0.52   none in 10
                                                       0.29 to 0.96   (seeds)        edges
k2  k1 with the start-up kick (taken on)                 0.10 /         0.31 /         8
                                                       0.14 to 0.74   0.17 to 0.53
k3  k2 with 1.5 / 2 source units and half the          0.26 /         -              8
    decoupling                                         0.13 to 1.04
=== ================================================== ============== ============== ==========

Seeds are drawn in netlist order, so the seeds of k1 and k2 are not the same silicon. k3
shortened the time constant of vbp about three times in a deck of the bias alone, but
settling rose to 1.04 mV in one seed, past the 0.6 mV target, and the start-up count did not
fall, so k2 was taken on.

Stage 1 was then redrawn for k2 and the whole ``make test`` was run on it on 2026-12-21, with
stage 1 extracted. k4 is k2 with a compact amplifier layout (vcp 6.8 fF and x 2.3 fF of
wiring, against 16.3 fF and 12.1 fF) and summing switches trimmed for offset (stage 1
0.84 / 0.15 and 0.42 / 0.35, stages 2 to 6 1.26 / 0.15 and 1.26 / 0.35), run bench by bench
with ``signoff sim``. Neither is in the product, because both miss locked staircase rows that
the first cut meets (see the design-failure note on the replica-chain offset).

======================== ===================================== =====================================
Figure (extracted)       k2, whole run                         k4, single benches
======================== ===================================== =====================================
settling (mV)            0.50 tt, 1.46 ss_hot, 1.25 ss_cold,   0.71 ss_hot, 1.94 ss_cold
                         1.12 ff_cold
settling_mismatch (mV)   0.95 to 2.10                          -
stability (mV)           0.22 to 0.46                          -
stability_mismatch (mV)  0.46 to 0.65                          -
startup (cycles)         6, 6, 8, 7                            -
staircase (LSB)          1 tt, 2 ss_hot, 2 ss_cold, 1 ff_cold, 0 tt, 1 ss_hot, 2 ss_cold, 2 ff_cold,
                         2 at 10 MS/s                          1 at 10 MS/s and tt, 2 at ss_cold
stage offsets, tt (mV)   stage 1 -5.7, stages 2 to 6 -3.7 to   stage 1 -2.2, stage 2 -1.3, stages 3
                         -4.8                                  to 6 +0.3 to +0.9
stage offsets, ss_cold   -                                     stage 1 -8.2 (rest point -4.0 at the
(mV)                                                           gate), stages 2 to 6 -2.9 to -5.5
stage recovery (mV)      3.2 tt                                3.5 tt, 2.0 ss_cold
crossed staircase (LSB)  1 ff, 85 C, 1.7 V; 3 fs, 85 C, 1.7 V  -
======================== ===================================== =====================================

The stage-1 residue's errors drift by about 2 mV over the first conversions of the settling
bench, and the recovery pairs differ by 2 mV to 3.5 mV at tt. Both follow vbp, which moved
between 0.508 V and 0.534 V over the conversions of the stage deck at tt: each amplifier's
twelve source units leave saturation while their output rests at a rail or while the source
is cut off, and the charge of their gates kicks the shared line.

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

Mid-range ringing of the drawn stage 1 (row settling at ss_cold)
-----------------------------------------------------------------

With the settling bench's mid-range inputs added, the drawn stage 1 missed the row at ss_cold
(1.61 mV). Each change below was made to the device lines of stage 1's extracted netlist of
commit 16beeb8 (the wiring of the drawing as it was), and the settling bench with its eleven conversions was run on
it, with stage 2 and the neighbours as in the bench. Figures are the worst error 40 ns into
amplification in mV. ff_hot_high is ff, 85 C, 1.9 V; fs_hot_low and sf_cold_low are crossings
of signoff/crossed.toml. These were scratch runs of that deck, outside signoff.

=== ================================================ ======= ===== ====== ======= =========== ========== ===========
No. Change to stage 1's ring amplifier               ss_cold tt    ss_hot ff_cold ff_hot_high fs_hot_low sf_cold_low
=== ================================================ ======= ===== ====== ======= =========== ========== ===========
0   as drawn                                         1.61    0.09  0.17   0.08    1.43        4.56       2.37
1   second stage 1.5 times as wide                   0.22    0.08  1.41   2.56    6.58
2   1, with the bias pair 1.5 times as wide          2.58    0.09  0.14   0.08    1.00
3   1, with the bias pair 1.25 times as wide         1.35    0.09  0.13   0.06    5.58
4   1, with the bias pair 1.1 times as wide          0.39    0.08  0.14   0.84    6.52
5   second stage twice as wide                       0.32    3.43  4.08   9.16    9.51
6   second stage 1.25 times as wide                  0.61    0.09  0.17   0.05    6.00
7   10 fF added between g and v1                     0.76    0.09  0.20   0.07    6.18
8   2, with 10 fF between g and v1                   0.30    0.09  0.14   0.07    5.13
9   bias NMOS 1.2 um long                            1.50    0.09  0.19   0.07    6.11
10  bias PMOS of standard threshold                  158     13.5  13.2   16.3    18.1
11  bias PMOS of high threshold                      32.5    17.8  28.7   18.4    18.6
12  bias PMOS 0.42 um long                           1.16    0.09  0.17   0.08    1.59
13  bias PMOS 0.5 um long                            0.98    0.09  0.13   2.22    2.43
14  13, with the bias NMOS 0.8 um long               1.00    0.09  0.12   1.63    0.83        1.42       10.8
15  1, with the bias NMOS 0.5 um long                0.41    0.09  0.14   0.29    0.44        2.77       8.19
16  1, with the bias NMOS 0.6 um long                0.54    0.09  0.14   0.56    1.36        4.82       8.21
17  1, with the bias NMOS 1.1 / 1                    0.38    0.09  0.15   0.36    0.75        1.09       8.23
18  1, with the bias NMOS 1.26 / 1 (kept)            0.49    0.09  0.14   0.19    0.26        0.10       8.22
=== ================================================ ======= ===== ====== ======= =========== ========== ===========

What the runs show. Damping at ss_cold comes with a smaller rest current in the output stage,
and a creep near the ends of the range at ss_hot, ff_cold and ff, 85 C comes with a smaller
one there: every change that only widened the gap between vcp and vcn (1, 5, 6, 9, and the
bias PMOS changes 10 to 13) moved the failure from one end of the temperature range to the
other. A faster second stage with the same gap (2, 3) rang more. Miller capacitance between g
and v1 (7, 8) damps the ringing but lowers the loop gain, and the residue then crept at ff,
85 C. The shorter bias NMOS of 15 drew a short between the enable lines in the channel of the
layout, which sets each device's column by its length; 18 gives the bias NMOS the same
conductance by width, so the columns stay where they were. Drawn and extracted, 18 reads
0.46 mV at ss_cold, 0.09 mV at tt, 0.13 mV at ss_hot and 0.19 mV at ff_cold in the stage-1 row
(signoff sim of signoff/stage1.toml on the tree of commit 6995d8f), and 0.26 mV at ff, 85 C, 1.9 V and 0.10 mV at fs, 85 C,
1.7 V in the settling bench of signoff/crossed.toml. At sf, 0 C, 1.7 V the pull-up to 1.5 V
is slower than before (8.2 mV against 2.4 mV); that crossing's row was already missed.

Converter offset at tt, 85 C, 1.7 V (row staircase_edges)
---------------------------------------------------------

With stage 1 at the sizes of commit 16beeb8 the edge staircase read 2 LSB at tt, 85 C, 1.7 V,
and on commit ce6ae64 1 LSB, every level one code low. Each change below widens the NMOS of
stage 1's auto-zero switch, drawn and extracted, on the tree of ce6ae64 with the edge
staircase added. Edge staircase figures are from ``signoff sim signoff/crossed.toml
staircase_edges``, centre staircase figures from its staircase bench, and stage figures from
``signoff sim signoff/thrush_ring.toml stage``, all of 2026-12-21. Gain error and offset are
the stage rows' figures (largest over the six stages, offset at the summing node), with the
stage that sets the gain error in brackets.

=== ==================== ============ ============ ============ =========== ================ =============
No. Auto-zero NMOS       Edge,        Edge,        Centre,      Stage-1     Gain error (%),  Offset (mV),
    of stage 1 (um)      tt_hot_low   ff_hot_low   ff_hot_low   offset at   tt / ff_cold     tt / ff_cold
                         (LSB)        (LSB)        (LSB)        tt (mV)
=== ==================== ============ ============ ============ =========== ================ =============
0   0.42 / 0.15 (as       1            2            2            -4.27       0.205 (6) /      2.14 / 3.80
    before)                                                                  0.313 (5)
1   1.0 / 0.15            1            2            1            +1.42       0.487 (6) /      1.52 / 3.92
                                                                             0.300 (6)
2   0.7 / 0.15 (kept)     1            2            1            -1.54       0.178 (4) /      1.74 / 3.93
                                                                             0.278 (3)
3   1.3 / 0.15            1            1            not run      +4.55       0.473 (6) /      2.28 / not
                                                                             not run          run
=== ==================== ============ ============ ============ =========== ================ =============

Row 0 is the make test of 2026-12-21 on commit 6995d8f for the stage figures and the runs of
ce6ae64 for the staircases. At the nine crossings of ``signoff/crossed.toml`` among tt, ss and
ff at 1.7 V and 1.9 V with 0 C and 85 C, and at ss_hot, ss_cold and ff_cold, row 0 read 0 or
1 LSB on the edge staircase except at ff, 85 C, 1.7 V. Row 1 read at most 1 LSB at the seven
crossings other than those two that were run for it (the locked corners were not), and moved
ss and tt at 0 C, 1.9 V from 0 to 1 LSB and tt at 0 C, 1.7 V and at 85 C, 1.9 V from 1 to 0.
Row 2 read 0 LSB at five of the twelve and 1 LSB at six, and 2 LSB at ff, 85 C, 1.7 V.

What the runs show. The auto-zero NMOS moves stage 1's offset by about 9 mV per micrometre
at tt, and the edge staircase at ff, 85 C, 1.7 V needs about 1.3 um to read within one code,
because the offset there is larger and the gain error lowers the top of the range further.
Rows 1 and 3 met the stage offset target for stage 1 and the centre staircase at ff, 85 C, 1.7
V, but each raised the stage_gain_error figure at tt from 0.205 % to 0.47 % or more. That
figure comes from stage 6, whose circuit did not change: a larger stage-1 offset moves the
levels that reach stage 6 in the stage deck by up to 0.1 V, so that two of its conversions
fall beyond the range and its fit spans decisions whose residue errors differ by 1 mV to 3
mV, while within one decision its slope stays at 0.18 %. Rows 1 and 3 are left out because
they worsen a listed figure by more than a tenth. Row 2 keeps every listed figure within a
tenth (the largest rise is the crossed stage_gain_error at ff, 85 C, 1.7 V, 0.706 % to 0.763
%), meets the stage_gain_error row at tt (0.178 %), and gives a dead zone at every locked
corner (0.24 mV to 0.54 mV) and a recovery of at most 0.44 mV, so those two rows are met at
the locked corners; it is kept. The edge staircase at ff, 85 C, 1.7 V stays at 2 LSB with it.
