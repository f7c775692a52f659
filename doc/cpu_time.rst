CPU time
========

Every ngspice run uses one thread, and the OpenROAD flow two. ``make test`` runs the three
configurations side by side on the 8-core machine: ``signoff/thrush_ring.toml`` on eight
jobs, ``signoff/crossed.toml`` on two and ``signoff/stage1.toml`` on one, so the machine is
oversubscribed while the crossed corners run.

The ``make test`` of 2026-12-21 on commit 6995d8f, on an otherwise idle machine, took 35.4
minutes of wall time and 228 CPU-minutes (user 225.7, system 2.1, from ``/usr/bin/time``),
still far over the 150 CPU-minutes that CI must come under. Its settling deck converts eleven
inputs in 13 clock periods where it converted six in 8, and took 1.8 to 2.3 minutes a run
(converter at four corners and five mismatch samples, and the stage-1 row at four corners);
its staircase took 8.1 minutes at tt and its stage deck 6.8 minutes there.

``.ci/run`` on a fresh clone of commit 3995cd7 (the circuits and benches of 6995d8f, with the
documents and ``signoff/pending`` of that run), with an empty HOME on the otherwise idle
machine, ended with exit status 0 in 31.8 minutes of wall time and 194 CPU-minutes (user
192.3, system 1.9, from ``/usr/bin/time``): stage 1 SIGNOFF PASS, the converter and the
crossed corners SIGNOFF OPEN with every failing item in ``signoff/pending``, the converter's
three planted faults caught, and every figure of the three configurations the same as in
that ``make test``. A second ``.ci/run`` the same way on a fresh clone of commit 3bd8bad,
which adds only that record and one sentence of a design-failure note, ended with exit status
0 in 26.4 minutes and 159 CPU-minutes (user 157.1, system 1.5), with the same figures. Both
are over the 150 CPU-minutes that CI must come under; nothing was done here to bring the decks
down, and the settling deck's five added conversions cost about 12 CPU-minutes of it.

``.ci/run`` on a fresh clone of commit ce6ae64, which adds the settling row at ff, 85 C, 1.9 V
to the crossed corners, ended with exit status 0 in 45.6 minutes of wall time and 215
CPU-minutes (user 213.1, system 1.9), with the same verdicts and the planted faults caught.
Design simulations shared the machine for most of that run, which lengthened its wall time;
the added row costs about 2 CPU-minutes.

``.ci/run`` on a fresh clone of commit 5a422d7, which adds the code-edge staircase at two
crossings and the centre staircase at sf, 0 C, 1.7 V to the crossed corners, ended with exit
status 0 in 34.8 minutes of wall time and 227 CPU-minutes (user 225.3, system 2.0), on an
otherwise idle machine: stage 1 SIGNOFF PASS, the converter and the crossed corners SIGNOFF
OPEN with every failing item in ``signoff/pending``, and the planted faults caught. The three
added staircases cost about 12 CPU-minutes. It is still far over the 150 CPU-minutes that CI
must come under.

``.ci/run`` on a fresh clone of commit f0b6253, whose model and agreement benches run each
composed deck at the corner's supply, ended with exit status 0 in 32.0 minutes of wall time
and 211 CPU-minutes (user 208.7, system 1.9), with the same verdicts, the planted faults
caught, and every figure but the model's the same as in the run of 5a422d7.

``.ci/run`` on a fresh clone of commit 0a54932, which changes only documents after f0b6253,
ended with exit status 0 in 25.6 minutes of wall time and 175 CPU-minutes (user 173.5, system
1.6) on an otherwise idle machine, with every figure the same as in the run of f0b6253. No run
since the code-edge staircase and the settling row at ff, 85 C, 1.9 V were added has come under
the 150 CPU-minutes that CI must come under, and nothing has been done yet to make the decks
leaner; those rows cost about 14 CPU-minutes of it.

``.ci/run`` on a fresh clone of commit 79ee983, which adds that record and corrects a comment,
ended with exit status 0 in 17.1 minutes of wall time and 112 CPU-minutes (user 110.5, system
1.2), with every figure and verdict the same as in the run of 0a54932. The machine was idle in
both runs as far as could be seen, and the same work took 63 CPU-minutes less; the cause of
that spread was not found, so one run under 150 CPU-minutes does not show that CI stays under
it.

The ``make test`` of 2026-12-21 on commit 11a0333 took 61.3 minutes of wall time and 355
CPU-minutes (user 352.8, system 2.3, from ``/usr/bin/time``). For its last 16 minutes, while
the converter's planted faults ran, a clean-clone ``.ci/run`` shared the machine with it. That
is 80 CPU-minutes more than the 275 of the clean-clone run of 2026-12-20 that the design
review quotes, and far over the 150 CPU-minutes that CI must come under. The rows added since
then cost most of it: the staircase at two crossings (10.9 and 11.2 minutes a run here), and
the stage-1 row with clock_gen, the ladder and a schematic stage 2 at four corners (2.6 to
7.7 minutes a run), which runs the same deck and netlist as the converter's settling row. The
converter's staircase took 11.6 minutes at tt and its stage deck 9.8 minutes, against 4.4 to
5.5 minutes and 4.6 to 5.1 minutes in the table below, because the machine was loaded.

``.ci/run`` on a fresh clone of commit 1912fee (the circuits and benches of 11a0333, with
``signoff/pending`` and the documents of that run), with an empty HOME, ended with exit
status 0 in 50.3 minutes of wall time and 307 CPU-minutes (user 304.6, system 2.0, from
``/usr/bin/time``). Its first 16 minutes shared the machine with the end of the
``make test`` above. All three configurations gave the same figures as that ``make test``.

The rest of this note is from the runs of 2026-12-20.

The ``make test`` of 2026-12-20 on commit 7816978 ran ``signoff/crossed.toml`` and
``signoff/stage1.toml`` on one job each. It took 26.5 minutes of wall time and 163
CPU-minutes of user time (``/usr/bin/time``), on an otherwise idle machine. The converter's configuration took 18.6
minutes for its rows and 7.6 minutes for its three planted faults, and set the wall time.
The crossed corners took 14.2 minutes and stage 1 1.2 minutes beside it.

``.ci/run`` builds from source and runs the same ``make test``. On a fresh clone of commit
0ab1425 (the same design and benches as 7816978, with the documents of this run), with an
empty HOME on the otherwise idle machine, it took 24.3 minutes of wall time and 152
CPU-minutes of user time, ended with exit status 0, and gave the same figures for all three
configurations. The converter's configuration took 17.4 minutes for its rows and 6.7 minutes
for its faults there.

The times of single runs are wall times, read from the start and end stamps of each run's
files in that ``make test``.

====================== ====== ============ ===================================================
Bench                  Runs   Total (min)  Runs in the configuration
====================== ====== ============ ===================================================
staircase              8      40.8         4 corners, 3 mismatch samples, 10 MS/s; 4.4 to 5.5
                                           min each
agreement              4      30.9         4 corners; the stage deck to its ninth conversion,
                                           the comparator offsets and noise decks and the
                                           staircase deck, 7.6 to 7.9 min each
stage                  4      19.4         4 corners, 4.6 to 5.1 min each
model                  4      15.5         4 corners, with mismatch; 3.8 to 4.0 min each
stability              9      12.4         4 corners, 5 mismatch samples
startup                4      9.5          4 corners
settling               9      8.6          4 corners, 5 mismatch samples
flow                   1      2.2          the OpenROAD flow of the correction logic
comparator             30     2.1          30 samples at tt
bootstrap_check        4      2.0          4 corners
strongarm_timing       4      1.2          4 corners
clock_check            4      1.0          4 corners
noise                  3      0.1          3 corners at 85 C
logic                  1      under 0.1    both logic testbenches in Icarus
fault                  4      14.3         fault_circuit_model: the model bench again at 4
                                           corners on the patched copy
fault                  4      4.0          vcp_load_unit: stability again at 4 corners
fault                  1      under 0.1    fault_logic: the logic bench on the patched copy
stage1_settling        3      2.5          ``signoff/stage1.toml``, 3 corners
crossed rows           6      28.4         ``signoff/crossed.toml``: stage 2 (10 min each at
                                           fs and ff, 85 C, 1.7 V), settling 3, stability 1
====================== ====== ============ ===================================================

signoff runs the faults after the rows, and the model bench of fault_circuit_model ran in
two rounds of two corners, so the faults add about two model runs to the wall time.

Four steps brought the converter's configuration from 31.8 minutes to 26.5 minutes of
``make test`` once the model, agreement, logic and flow benches had joined it. The KLU solver
runs the staircase, stage, start-up, stability and settling decks and the comparator offsets
deck. In the staircase deck at tt it gave the same 20 codes and the same power to six digits
in 3.5 minutes, where the earlier whole runs had taken 5.6 minutes and more with the default
solver, and in the stage deck the same 72 decisions with figures
that agree to five digits. In the settling and start-up decks at tt and ss_cold it gave the
same figures. In the stability deck it moved the ringing at tt from 0.093 mV to 0.107 mV,
because a peak-to-peak over 20 ns of a settled loop follows round-off at 10 uV. The stage
deck holds its dead-zone test in its eighth and ninth conversions, so that the model's
characterisation stops there, a quarter earlier than the whole deck. The comparator offsets
deck starts its clock edge at 3 ns instead of 10 ns, from the same operating point, with the
same trip levels at tt. And the converter's configuration runs on eight jobs instead of
seven.

``make crossed`` and ``make linearity`` are kept out of CI. On 2026-12-20 ``make crossed``
ran the six short benches at the fourteen crossings in 120 run-minutes and 20.3 minutes of
wall time at ``-j 6``, with the earlier stage deck. ``make linearity`` ran the model bench at
the four corners in about 4 minutes of wall time at ``-j 4``, then the model's sweeps in
under a minute.

A 1 ns step in the staircase and start-up decks gave the same codes at tt in a sixth and a
quarter less time, but was not kept, because the stages' redundancy would hide a comparator
that resolved the wrong way near a threshold. A 0.2 ns step in the stage deck had done
exactly that at ff_cold (see the design-failure note on the stage deck step), and the deck is
back at 0.1 ns.
