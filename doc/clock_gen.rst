Clock generator
===============

``clock_gen`` turns CLK into two non-overlapping phases, each with an early copy
and exact complements for the CMOS switches. phi1 is high while CLK is high and
phi2 while CLK is low, less the gaps. Odd stages sample on phi1 and amplify on
phi2, and even stages do the reverse.

Design
------

CLK is buffered by two small inverters and feeds two cross-coupled NOR gates.
The phase-1 NOR (``start1``) takes the inverted clock and phi2, and the phase-2
NOR (``start2``) takes the buffered clock and phi1. The feedback is taken from
the loaded late outputs themselves, so a phase can only start once the other
late phase has fallen at its load.

Each NOR output is buffered by two inverters (``early1``, ``early2``) and then
splits into two paths:

* the early path drives phi1e and phi1e_n (phi2e and phi2e_n) straight away;
* the late path first passes four long-channel inverters (``lead1_1`` to
  ``lead1_4``) and then drives phi1 and phi1_n (phi2 and phi2_n).

The long-channel chain sets the early lead. Because it delays both edges, the
early phase also rises before its late phase, and the gap between the phases
grows by the same amount. The early phase of one kind still rises only after
the late phase of the other kind has fallen, because the NOR waits for that
late phase.

Every output pair is built the same way. A predriver feeds a splitting inverter
for the true path and an always-on pass gate for the complement path, and two
identical final inverters drive the lines. The pass gate has about the delay of
the splitting inverter, so each phase and its complement cross within 51 ps at
every corner.

The order of the edges in one clock period is shown below, not to scale.

.. code-block:: text

   clk     ________/-------------------------------\_________________________
   phi2e   ---------\___________________________________/--------------------
   phi2    -----------\___________________________________/------------------
   phi1e   _____________/---------------------------\________________________
   phi1    _______________/---------------------------\______________________
                      |   |                         | |   |
                       gap                        lead  gap

Schematic
---------

.. code-block:: text

              +-----+    +------+   +----------+   +---------------+
   clk --+--->| inv |--->| NOR  |-->| 2 x inv  |-+>| early drivers |--> phi1e, phi1e_n
         |    +-----+    | start1   | early1   | | +---------------+
         |        phi2 ->|      |   +----------+ |  +-------------+   +--------------+
         |               +------+                +->| 4 x inv     |-->| late drivers |--> phi1, phi1_n
         |                                          | L = 0.82 um |   +--------------+
         |    +-----+    +------+                   +-------------+
         +--->| inv |--->| inv  |--> clk_buf --> NOR start2 (with phi1) --> same for phase 2
              +-----+    +------+

   one output pair:

   in --[pre]--+--[split inverter]--> true --[final]--> phi_n
               |
               +--[pass gate, always on]--> comp --[final]--> phi

Ports
-----

======== ========= =======================================================
Port     Direction Use
======== ========= =======================================================
clk      in        converter clock, 50 % duty
phi1     out       odd stages sample, even stages amplify
phi1_n   out       complement of phi1
phi1e    out       early phi1, for the summing-node and auto-zero switches
phi1e_n  out       complement of phi1e
phi2     out       even stages sample, odd stages amplify
phi2_n   out       complement of phi2
phi2e    out       early phi2
phi2e_n  out       complement of phi2e
vdd      supply    1.7 V to 1.9 V
vss      supply    ground
======== ========= =======================================================

Sizes
-----

Every device is ``nfet_01v8`` or ``pfet_01v8``. Widths are given as NMOS / PMOS.

================================ =================== =====================================================
Group                            Size (um)           Reason
================================ =================== =====================================================
clock input inverters            0.5 / 1.2           light load on the clk pin
NOR gates                        0.5 / 2             series PMOS doubled, under 10 fF on each feedback line
early buffers                    0.5 / 1.2           drive the lead chain and one predriver
lead chain, four inverters       0.42 / 0.42, L 0.82 lead of 1.16 ns at ff_cold and 2.04 ns at ss_cold
early predriver                  1 / 2.4             taper of about 3 into the final stage
early split inverter, pass gate  0.8 / 2             delays matched, so the pair crosses together
early final inverters            3 / 7.5             300 fF in 0.6 ns at ss_cold
late predriver                   1.5 / 3.6           taper of about 3 into the final stage
late split inverter, pass gate   1.2 / 3             delays matched, so the pair crosses together
late final inverters             5 / 12              500 fF in 0.6 ns at ss_cold
================================ =================== =====================================================

The internal nets are a few micrometres long, so the cell holds no wire load.
The lines that leave the cell are long, and their load is placed in the
testbench.

Results
-------

All figures come from the schematic, with the testbench ``benches/clock_check.sp``.
It drives CLK at 5 MHz with 1 ns edges through 50 Ohm and loads each of phi1,
phi1_n, phi2 and phi2_n with 500 fF and each early line with 300 fF. You can
repeat each corner from the project root with

.. code-block:: text

   signoff sim signoff/thrush_ring.toml clock_check --corner CORNER -j 1 --out build/run/clk/clock_check.CORNER

The 10 MHz column comes from ``--corner tt --at fclk=10e6``.

==================================== ========= ======== ======== ========= ========= ===============
Figure                               Limit     tt       ss_hot   ss_cold   ff_cold   tt, 10 MHz
==================================== ========= ======== ======== ========= ========= ===============
gap_ns, smaller of the two gaps      see below 2.25     3.07     3.00      1.73      2.25
early_min_ns                         see below 1.56     2.17     2.04      1.16      1.56
early_max_ns                         see below 1.56     2.17     2.04      1.16      1.56
edge_ns, slowest 10-90 % edge        < 1       0.50     0.59     0.62      0.42      0.50
skew_ns, phase against complement    about 0.2 0.023    0.015    0.051     0.047     0.023
early_rise_ns, see below             >= 0      1.72     2.39     2.27      1.30      1.72
early_clear_ns, see below            > 0       0.53     0.68     0.73      0.42      0.53
power_uw                             <= 100    58.7     52.5     52.1      65.6      117.4
==================================== ========= ======== ======== ========= ========= ===============

early_rise_ns is the time from an early phase rising to its late phase rising.
early_clear_ns is the time from one late phase falling to the other early
phase rising, and it must stay positive. The gap must be at least 1.5 ns at ff_cold and at most 4 ns at ss_cold. The
early lead must lie between 1 ns and 2 ns at tt, be at least 1.0 ns at ff_cold
and at most 2.5 ns at ss_cold. The power limit holds at tt and 5 MHz. At
10 MHz the timing is unchanged and the power doubles, which no limit covers.
Of the 58.7 uW at tt, the eight line loads take 51.8 uW (C V^2 f), so the
drivers add about 7 uW.

Limits of this check
--------------------

* The lead and the gap are set by MOS delays alone and track the process. The
  slowest corner for both is ss_hot, not ss_cold, with a lead of 2.17 ns, which
  is still under the 2.5 ns allowed at ss_cold.
* The ff_cold lead of 1.16 ns is the smallest margin in this block (0.16 ns).
* No mismatch run was made, and no layout exists yet, so the lines carry only
  the estimated 500 fF and 300 fF.
