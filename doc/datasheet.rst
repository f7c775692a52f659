thrush-ring datasheet
=====================

thrush-ring converts one column-shared image sensor signal of 0.3 V to 1.5 V into an 8-bit
code at 5 MS/s. It is a pipeline of six 1.5-bit stages and a 2-bit flash. Each stage is a
flip-around MDAC on ``cap_mim_m3_1`` units around an actively-biased ring amplifier, and
SystemVerilog correction logic aligns and adds the redundant decisions.

Unless a line says otherwise, every figure here comes from the whole run
``signoff run signoff/thrush_ring.toml`` that ``make test`` made on 2026-12-20, which ended
SIGNOFF OPEN. In that run every bench that holds stage 1 simulates its extracted layout
(wiring capacitance from Magic), with stages 2 to 6 and the other blocks from their
schematics. The block benches run on the schematics alone.

Pins
----

The analog core (``adc_core``) and the correction logic (``correction``) are delivered as
two blocks.

======================== ========= ==========================================================
Pin                      Direction Function
======================== ========= ==========================================================
vin                      in        column input, 0.3 V to 1.5 V, from a 5 kOhm source into
                                   a 2 pF hold capacitor
clk                      in        converter clock, 5 MHz, 50 % duty
vrefp, vcm, vrefn        in        references, 1.5 V, 0.9 V and 0.3 V
hi1..hi6, lo1..lo6       out       stage decisions, to the correction logic
f1, f2, f3               out       flash decisions at 0.6 V, 0.9 V and 1.2 V
vdd, vss                 supply    1.7 V to 1.9 V
dout[7:0], valid         out       code and its valid flag, from the correction logic
rst_n                    in        active-low reset of the correction logic
======================== ========= ==========================================================

Operating conditions
--------------------

=================== ====================================================================
Quantity            Value
=================== ====================================================================
Supply              1.7 V to 1.9 V
Temperature         0 C to 85 C
Process corners     tt (1.8 V, 27 C), ss (1.7 V, 85 C and 0 C), ff (1.9 V, 0 C), with the
                    resistor and capacitor corners that go with them
Reference sources   100 Ohm each
Clock               5 MHz with 1 ns edges (10 MS/s as a stretch)
=================== ====================================================================

Performance
-----------

The table is printed by ``scripts/results_table.py --rst`` from the run folder. A figure
marked x comes from a bench with the extracted stage 1, and one marked s from the schematics
alone. Rows in bold miss their limit or have no figure, and each stands in
``signoff/pending`` with its reason. The model, logic and flow rows are not built yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Samples
   * - staircase_typical
     - at most 1 LSB
     - 1 x
     -
     -
     -
     -
   * - staircase
     - at most 1 LSB
     - 1 x
     - 1 x
     - 0 x
     - 1 x
     -
   * - staircase_10msps
     - at most 1 LSB
     - 1 x (fclk=1e+07)
     -
     -
     -
     -
   * - staircase_mismatch
     - at most 1 LSB
     -
     -
     -
     -
     - 0 x to 1 x, 3 at ss_hot
   * - power
     - at most 2.2 mW
     - 1.08 x
     -
     -
     -
     -
   * - **settling**
     - at most 1.2 mV
     - 0.0456 x
     - 1.22 x
     - 1.18 x
     - 0.0434 x
     -
   * - **settling_mismatch**
     - at most 1.2 mV
     -
     -
     -
     -
     - 0.634 x to 2.54 x, 5 at ss_hot
   * - noise
     - at most 350 uV
     - 267 x (temp=85)
     - 294 x (temp=85)
     -
     - 257 x (temp=85)
     -
   * - comparator_offset
     - at most 20 mV
     - 8.41 s (sigma of 30 samples)
     -
     -
     -
     -
   * - stability
     - at most 1 mV
     - 0.093 x
     - 0.139 x
     - 0.147 x
     - 0.0856 x
     -
   * - **stability_mismatch**
     - at most 1 mV
     -
     -
     -
     -
     - 0.183 x to 2.26 x, 5 at ss_cold
   * - startup
     - at most 8 cycles
     - 5 x
     - 5 x
     - 5 x
     - 5 x
     -
   * - **model_sndr**
     - at least 46 dB
     - not run
     - not run
     - not run
     - not run
     -
   * - **model_agreement**
     - at most 1 LSB
     - not run
     - not run
     - not run
     - not run
     -
   * - **logic_bench**
     - at most 0 failures
     - not run
     -
     -
     -
     -
   * - **logic_reset**
     - at most 0 outputs
     - not run
     -
     -
     -
     -
   * - **flow_setup_slack**
     - at least 0 ns
     - not run
     -
     -
     -
     -
   * - **flow_hold_slack**
     - at least 0 ns
     - not run
     -
     -
     -
     -
   * - **flow_violations**
     - at most 0 violations
     - not run
     -
     -
     -
     -
   * - residue_spread
     - at most 4 mV
     - 1.81 x
     - 0.603 x
     - 0.537 x
     - 3.35 x
     -
   * - **stage_gain_error**
     - at most 0.2 %
     - 0.128 x
     - 0.0811 x
     - 0.0604 x
     - 0.279 x
     -
   * - **stage_offset**
     - at most 0.5 mV
     - 2.51 x
     - 2.06 x
     - 1.54 x
     - 3.86 x
     -
   * - **stage_deadzone**
     - at most 1 mV
     - 0.225 x
     - no value
     - 0.351 x
     - 0.302 x
     -
   * - **stage_recovery**
     - at most 0.5 mV
     - 0.103 x
     - 0.17 x
     - 0.588 x
     - 0.324 x
     -
   * - noise_amplifier_share
     - at least 10 uV
     - 185 x (temp=85)
     - 233 x (temp=85)
     -
     - 151 x (temp=85)
     -
   * - clock_gap
     - 1.5 to 4 ns
     - 2.25 s
     - 3.07 s
     - 3 s
     - 1.73 s
     -
   * - clock_early_lead_min
     - at least 1 ns
     - 1.56 s
     - 2.17 s
     - 2.04 s
     - 1.16 s
     -
   * - clock_early_lead_max
     - at most 2.5 ns
     - 1.56 s
     - 2.17 s
     - 2.04 s
     - 1.16 s
     -
   * - clock_edges
     - at most 1 ns
     - 0.497 s
     - 0.592 s
     - 0.622 s
     - 0.421 s
     -
   * - clock_power
     - at most 100 uW
     - 58.7 s
     -
     -
     -
     -
   * - bootstrap_ron
     - at most 500 Ohm
     - 204 s
     - 286 s
     - 233 s
     - 135 s
     -
   * - comparator_decision
     - at most 3 ns
     - 1.2 s
     - 1.36 s
     - 2.4 s
     - 0.905 s
     -
   * - comparator_kickback
     - at most 1 fC
     - 0.861 s
     - 0.783 s
     - 0.766 s
     - 0.916 s
     -
   * - ladder_current
     - at most 5 uA
     - 3.49 s
     - 3.02 s
     - 3.16 s
     - 4.08 s
     -

The staircase reads every one of its 20 levels one code below ideal at tt, ss_hot and
ff_cold, and exactly at ss_cold. The whole transfer is shifted, because every ring amplifier
rests 0.5 mV to 3.5 mV below the level at which it was auto-zeroed (row stage_offset), which
adds up to more than half an LSB at the input. The staircase row allows 1 LSB and is met at
every corner and in each of the three mismatch samples. Its aim of every code exact is not
reached.

The noise figure is an estimate. The amplifier's share comes from ``.noise`` on the
extracted stage 1 frozen in amplification, and the sampling and auto-zero shares are kT/C of
the MIM capacitors at the corner.

Power
-----

The power counts the supply and the three reference pins over the 20 conversions of the
staircase runs. The correction logic runs in Icarus during the benches, so its power is not
in these figures.

=============== =========== ============ ============ ============ ============
Netlist         tt (mW)     ss_hot (mW)  ss_cold (mW) ff_cold (mW) tt, 10 MS/s
=============== =========== ============ ============ ============ ============
Extracted       1.08        0.69         0.36         2.02         1.12
Schematic       1.07        0.69         0.36         2.01         1.10
=============== =========== ============ ============ ============ ============

Extracted and schematic
-----------------------

The schematic figures come from ``signoff sim signoff/thrush_ring.toml staircase settling
stage stability noise startup --schematic --samples 0`` of 2026-12-20, which simulates the
schematic of stage 1 in place of its layout. That schematic carries no wire load, because the
drawn stage 1 must match it in LVS. Mismatch samples were not run on the schematic.

=========================== ======== =============== =============== =============== ===============
Figure                      Limit    tt              ss_hot          ss_cold         ff_cold
                                     (x / s)         (x / s)         (x / s)         (x / s)
=========================== ======== =============== =============== =============== ===============
Staircase error (LSB)       1        1 / 1           1 / 1           0 / 0           1 / 1
Settling at 40 ns (mV)      1.2      0.046 / 0.043   1.22 / 0.82     1.18 / 0.99     0.043 / 0.049
Residue spread (mV)         4        1.81 / 1.21     0.60 / 0.48     0.54 / 0.45     3.35 / 2.83
Ringing (mV)                1        0.093 / 0.146   0.139 / 0.138   0.147 / 0.203   0.086 / 0.064
Noise at 85 C (uV)          350      267 / 291       294 / 330                       257 / 264
Stage gain error (%)        0.2      0.128 / 0.118   0.081 / 0.071   0.060 / 0.065   0.279 / 0.280
Stage offset (mV)           0.5      2.51 / 2.19     2.06 / 1.90     1.54 / 1.31     3.86 / 3.36
Dead zone, widest (mV)      1        0.22 / 0.23     none / none     0.35 / 0.35     0.30 / 0.27
Recovery (mV)               0.5      0.10 / 0.10     0.17 / 0.12     0.59 / 0.44     0.32 / 0.35
Start-up (cycles)           8        5 / 5           5 / 5           5 / 5           5 / 5
=========================== ======== =============== =============== =============== ===============

The extracted stage 1 settles more slowly at both ss corners, because its output and its
sampling plates carry the wiring that the schematic leaves out. At ss_hot that moves the
settling figure from 0.82 mV to 1.22 mV, over the 1.2 mV limit. "none" means that the
dead-zone test of stage 3 saw no answer at ss_hot (see the ring amplifier's note).

Stages
------

The stage deck (``benches/stage.sp``) runs stages 1, 2 and 3 and a stage-6 build, each
loaded by the next, over 13 conversions. Its figures at each corner, with stage 1 extracted:

================ ========== ========== ========== ==========
Stage            tt         ss_hot     ss_cold    ff_cold
================ ========== ========== ========== ==========
Gain error (%)
1                -0.128     -0.062     -0.031     -0.270
2                -0.098     -0.060     -0.053     -0.196
3                -0.120     -0.081     -0.058     -0.279
6                -0.106     -0.012     -0.060     -0.245
Rest point (mV)
1                -2.37      -0.98      -1.49      -3.45
2                -1.78      -1.40      -1.39      -0.79
3                -1.64      none       -1.12      -0.56
6                -1.65      -1.12      -1.18      -0.52
Dead zone (mV)
1                0.21       0.30       0.29       0.30
2                0.16       0.23       0.21       0.24
3                0.21       none       0.24       0.26
6                0.22       0.48       0.35       0.24
================ ========== ========== ========== ==========

The rest point is the amplifier's gate (g) at the end of a quiet conversion less its level at
the end of auto-zero. The dead zone is the span of the summing node over which a slow charge
ramp into it draws no answer from the loop.

Timing
------

Stage 1 samples the input at the falling edge of CLK (cycle n). The code of that sample is
registered on the fifth rising edge after it (n + 5), a latency of 4.5 clock periods, and
``valid`` is high with it. The staircase benches read every code at that latency, at 5 MS/s
and at 10 MS/s. After reset is released, the first valid code follows within five rising
edges, as the start-up bench shows.

Plots
-----

.. image:: plots/staircase.png

The staircase error of each of the 20 levels at the four corners and at 10 MS/s, with the
extracted stage 1.

.. image:: plots/settling.png

The extracted stage-1 residue against its final value at ss_hot, the slowest corner, for the
six inputs of the settling bench. The band is the 1.2 mV limit and the dotted line is 40 ns
into amplification. The residues near 0.3 V and 1.5 V approach through a slow tail.

Both plots are made by ``scripts/plots.py`` from the run folder of the whole run above
(``make plots``).

.. image:: plots/stage1_layout.png

The drawn stage 1, made by ``scripts/layout_plot.py`` from ``build/layout/stage1.gds``
(``make layout-plot``). Its note (``doc/stage1_layout.rst``) gives the floorplan and the
checks.
