CPU time
========

Every ngspice run uses one thread, so the time of a run is its CPU time. The times below
come from a whole ``signoff run signoff/thrush_ring.toml -j 5`` on the 8-core machine,
read from the start and end stamps of each run's files, before the block rows and the
project's own rows were added. That run took 50.1 CPU-minutes (user time) and 12.1 minutes
of wall time. The later whole run with every row, ``-j 7``, took 52.9 CPU-minutes and
8.0 minutes of wall time.

========================== ============= =============================================
Bench                      Per corner    Runs in a whole run
========================== ============= =============================================
staircase                  6.2 min       4 corners and the 10 MS/s stretch (5.0 min)
startup                    3.0 min       4 corners
stability                  1.5 min       4 corners
settling                   0.7 min       4 corners
noise                      2 s           3 corners at 85 C
comparator                 3.5 s         30 samples at tt
========================== ============= =============================================

The budget is 100 CPU-minutes with the planted faults, none of which exists yet. The
staircase and start-up benches take four fifths of the time. The block benches
(clock_check, bootstrap_check, strongarm_timing) add about 20 s to 30 s a corner.
