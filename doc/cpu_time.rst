CPU time
========

Every ngspice run uses one thread. ``make test`` runs the three configurations side by side
on the 8-core machine: ``signoff/thrush_ring.toml`` on seven cores, ``signoff/stage1.toml``
and ``signoff/crossed.toml`` on one each. The ``make test`` of 2026-12-20 took 19.2 minutes
of wall time and 116 CPU-minutes of user time (``/usr/bin/time``). For its first 14 minutes
a ``--schematic`` run of six benches shared the machine on two more cores, so the times
below are somewhat longer than on an idle machine.

A later ``.ci/run`` on a fresh clone, on the otherwise idle machine the same day, took
15.4 minutes of wall time and 103 CPU-minutes of user time, with the same verdicts.

The times of single runs are wall times, read from the start and end stamps of each run's
files in that ``make test``.

====================== ====== ============ ===================================================
Bench                  Runs   Total (min)  Runs in the configuration
====================== ====== ============ ===================================================
staircase              8      60.0         4 corners, 3 mismatch samples, 10 MS/s; 5.6 to 8.5
                                           min each
stability              9      13.0         4 corners, 5 mismatch samples
stage                  4      12.6         4 corners, 3.0 to 3.4 min each
startup                4      11.4         4 corners
settling               9      7.7          4 corners, 5 mismatch samples
bootstrap_check        4      2.1          4 corners
comparator             30     1.7          30 samples at tt
strongarm_timing       4      1.4          4 corners
clock_check            4      0.8          4 corners
noise                  3      0.1          3 corners at 85 C
fault vcp_load_unit    4      6.2          stability again at 4 corners on the patched copy
stage1_settling        3      3.3          signoff/stage1.toml, 3 corners
crossed rows           6      27.9         signoff/crossed.toml: stage 2, settling 3,
                                           stability 1
====================== ====== ============ ===================================================

The staircase is the longest single run, so the converter's configuration cannot end much
before 9 minutes, and its 117 run-minutes with the fault on seven cores set the wall time.
The spec check of ``signoff/thrush_ring.toml`` took 1035 s and its faults 104 s, and
``signoff/crossed.toml`` ran alongside for 839 s on one core.

``make crossed`` is kept out of CI. On 2026-12-20 it ran the six short benches at the
fourteen crossings in 120 run-minutes (the stage deck 60, stability 28, settling 12, the
block benches 20) and 20.3 minutes of wall time at ``-j 6``.

Two steps were tried to save time. A 1 ns step in the staircase and start-up decks gave the
same codes at tt in a sixth and a quarter less time, but was not kept, because the stages'
redundancy would hide a comparator that resolved the wrong way near a threshold. A 0.2 ns
step in the stage deck had done exactly that at ff_cold (see the design-failure note on the
stage deck step), and the deck is back at 0.1 ns.
