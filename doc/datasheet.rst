thrush-ring datasheet
=====================

thrush-ring is an 8-bit, 5 MS/s pipelined analog-to-digital converter on SKY130 for the
columns of a fluorescence-lifetime image sensor. It converts one single-ended column signal
of 0.3 V to 1.5 V, driven from a 5 kOhm column source into a 2 pF hold capacitor. Six 1.5-bit
stages and a 2-bit flash make up the pipeline. Each stage is a flip-around MDAC on
``cap_mim_m3_1`` units around an actively-biased ring amplifier, whose dead zone is set by a
back-to-back PMOS and NMOS with their gates at ground and supply. The SystemVerilog
correction logic aligns and adds the redundant decisions. A real-number SystemVerilog model
of the whole converter, characterised from the circuit at each corner, is delivered for chip
simulations.

Unless a line says otherwise, every figure here comes from the whole run ``signoff run
signoff/thrush_ring.toml`` that ``.ci/run`` made on a fresh clone of commit f0b6253 on
2026-12-21, whose circuits and benches are those described here. It ended SIGNOFF OPEN, with
every miss listed in ``signoff/pending``. In that run every bench that holds stage 1 simulates its extracted
layout (wiring capacitance from Magic), with stages 2 to 6 and the other blocks from their
schematics. The model and agreement benches characterise that same circuit, and the block
benches run on the schematics alone.

Block diagram
-------------

::

    column  5 kOhm   2 pF     +--------+   +--------+   +--------+         +--------+   +-------+
    VIN ---/\/\/--+---||-vss  | stage1 |-->| stage2 |-->| stage3 |-- ... --| stage6 |-->| flash |
                  |           | 4 + 4  |   | 2 + 2  |   | 1 + 1  |         | 1 + 1  |   | 3 cmp |
                  +-bootstrap>| units  |   | units  |   | unit   |         | unit   |   +-------+
                     switch   +--------+   +--------+   +--------+         +--------+       |
                                hi lo        hi lo        hi lo              hi lo        f1 f2 f3
    CLK --> clock_gen --> phi1, phi2, early phases          VREFP VCM VREFN --> ladder --> thresholds
                                 |                                                          |
                                 +---- correction logic: capture, align, add --> DOUT[7:0], valid

The units are the MIM capacitors of Cs and Cf in each stage. Stages 3 to 6 are one build,
with a smaller output stage in stage 6, which drives only the flash.

Pins
----

The analog core (``adc_core``, ``netlist/adc_core.sp``) and the correction logic
(``correction``, ``rtl/correction.sv``) are delivered as two blocks.

======================== ========= ==========================================================
Pin                      Direction Function
======================== ========= ==========================================================
vin                      in        column input, 0.3 V to 1.5 V
clk                      in        converter clock, 5 MHz (10 MHz as a stretch), 50 % duty
vrefp, vcm, vrefn        in        references, 1.5 V, 0.9 V and 0.3 V
hi1..hi6, lo1..lo6       out       stage decisions, to the correction logic
f1, f2, f3               out       flash decisions at 0.6 V, 0.9 V and 1.2 V
vdd, vss                 supply    1.7 V to 1.9 V
rst_n                    in        active-low reset of the correction logic
dout[7:0]                out       code, from the correction logic
valid                    out       high when ``dout`` holds the code of a sample taken after
                                   reset
======================== ========= ==========================================================

Operating conditions
--------------------

=================== ====================================================================
Quantity            Value
=================== ====================================================================
Supply              1.7 V to 1.9 V
Temperature         0 C to 85 C
Process corners     tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, 0 C) and
                    ff_cold (1.9 V, 0 C), each with the resistor and capacitor corner
                    that goes with its process
Input source        5 kOhm into the column's 2 pF hold capacitor
Reference sources   100 Ohm each
Clock               5 MHz with 1 ns edges, 10 MHz as a stretch at the typical corner
=================== ====================================================================

Timing and latency
------------------

Stage 1 samples ``vin`` at the falling edge of ``clk``. Odd stages and the flash decide on
falling edges and are captured on the next rising edge, and even stages decide on rising
edges and are captured on the next falling edge. The code of the sample taken at falling
edge F(n) is registered on the fifth rising edge after it, R(n+5), a latency of 4.5 clock
periods, and ``valid`` is high with it. Read ``dout`` after that edge, for example a quarter
period later as every bench here does.

::

              F(n)    R(n+1)  F(n+1)  R(n+2)  F(n+2)  R(n+3)  F(n+3)  R(n+4)  F(n+4)  R(n+5)
    clk    ___ |  ___  |  ___  |  ___  |  ___  |  ___  |  ___  |  ___  |  ___  |  ___  |  ___
              \|_/   \_|_/   \_|_/   \_|_/   \_|_/   \_|_/   \_|_/   \_|_/   \_|_/   \_|_/
    vin        sampled
    hi1, lo1   [stage 1 ]
    hi2, lo2           [stage 2 ]
    hi3, lo3                   [stage 3 ]
    hi4, lo4                           [stage 4 ]
    hi5, lo5                                   [stage 5 ]
    hi6, lo6                                           [stage 6 ]
    f1..f3                                                     [ flash  ]
    dout      ------------------------------------------------------------------< code n >
    valid     ______________________________________________________________/ (high)

Asserting ``rst_n`` clears every register at once, so ``dout`` is 0 and ``valid`` is low
while it is held. After the release, ``valid`` rises on the fifth rising edge, with the first
sample whose stage-1 decision was captured after the release. Release ``rst_n`` at least 1 ns
away from a rising edge of ``clk``. From a supply ramp, the first correct code comes within
the cycles of the startup row.

Electrical characteristics
--------------------------

Every row of the specification and every row of the project's own is listed with its least
figure, its figure at the typical corner and its largest figure over the four corners and
the mismatch samples. The table is printed by ``scripts/results_table.py --summary --rst``
from the run folder of the run above. The last column says where the figures come from:

==== =====================================================================================
Mark Source
==== =====================================================================================
x    transistors, with stage 1 extracted from its layout (wiring capacitance from Magic)
     and stages 2 to 6 and the other blocks from their schematics
s    transistor schematics alone (the block benches)
m    the real-number model, with its parameters characterised on the circuit above (x)
x+m  the transistor staircase (x) against the model on the same levels
r    the correction logic's RTL and the ideal model in Icarus
f    the correction logic's routed layout from the OpenROAD flow
==== =====================================================================================

Rows in bold miss their limit somewhere or have no figure, and each stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - From
   * - staircase_typical
     - at most 1 LSB
     - 0
     - 0
     - 0
     - x
   * - staircase
     - at most 1 LSB
     - 0
     - 0
     - 1
     - x
   * - staircase_10msps
     - at most 1 LSB
     - 0
     - 0
     - 0
     - x
   * - staircase_mismatch
     - at most 1 LSB
     - 0
     -
     - 0
     - x
   * - power
     - at most 2.2 mW
     - 1.09
     - 1.09
     - 1.09
     - x
   * - settling
     - at most 1.2 mV
     - 0.0924
     - 0.0924
     - 0.457
     - x
   * - settling_mismatch
     - at most 1.2 mV
     - 0.0514
     -
     - 0.577
     - x
   * - noise
     - at most 350 uV
     - 259
     - 268
     - 280
     - x
   * - comparator_offset
     - at most 20 mV
     - 8.41
     - 8.41
     - 8.41
     - s
   * - stability
     - at most 1 mV
     - 0.0777
     - 0.146
     - 0.323
     - x
   * - stability_mismatch
     - at most 1 mV
     - 0.457
     -
     - 0.936
     - x
   * - startup
     - at most 8 cycles
     - 5
     - 5
     - 5
     - x
   * - model_sndr
     - at least 46 dB
     - 47.4
     - 47.4
     - 48.6
     - m
   * - model_agreement
     - at most 1 LSB
     - 0
     - 0
     - 1
     - x+m
   * - logic_bench
     - at most 0 failures
     - 0
     - 0
     - 0
     - r
   * - logic_reset
     - at most 0 outputs
     - 0
     - 0
     - 0
     - r
   * - flow_setup_slack
     - at least 0 ns
     - 28.5
     - 28.5
     - 28.5
     - f
   * - flow_hold_slack
     - at least 0 ns
     - 0.201
     - 0.201
     - 0.201
     - f
   * - flow_violations
     - at most 0 violations
     - 0
     - 0
     - 0
     - f
   * - residue_spread
     - at most 4 mV
     - 0.457
     - 1.75
     - 2.87
     - x
   * - **stage_gain_error**
     - at most 0.2 %
     - 0.0895
     - 0.178
     - 0.278
     - x
   * - **stage_offset**
     - at most 0.5 mV
     - 0.913
     - 1.74
     - 3.93
     - x
   * - stage_deadzone
     - at most 1 mV
     - 0.239
     - 0.239
     - 0.543
     - x
   * - stage_recovery
     - at most 0.5 mV
     - 0.14
     - 0.14
     - 0.442
     - x
   * - noise_amplifier_share
     - at least 10 uV
     - 155
     - 186
     - 215
     - x
   * - clock_gap
     - 1.5 to 4 ns
     - 1.73
     - 2.25
     - 3.07
     - s
   * - clock_early_lead_min
     - at least 1 ns
     - 1.16
     - 1.56
     - 2.17
     - s
   * - clock_early_lead_max
     - at most 2.5 ns
     - 1.16
     - 1.56
     - 2.17
     - s
   * - clock_edges
     - at most 1 ns
     - 0.421
     - 0.497
     - 0.622
     - s
   * - clock_power
     - at most 100 uW
     - 58.7
     - 58.7
     - 58.7
     - s
   * - bootstrap_ron
     - at most 500 Ohm
     - 135
     - 204
     - 286
     - s
   * - comparator_decision
     - at most 3 ns
     - 0.905
     - 1.2
     - 2.4
     - s
   * - comparator_kickback
     - at most 1 fC
     - 0.766
     - 0.861
     - 0.916
     - s
   * - ladder_current
     - at most 5 uA
     - 3.02
     - 3.49
     - 4.08
     - s

Each row at each corner, in the same run:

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
     - 0 x
     -
     -
     -
     -
   * - staircase
     - at most 1 LSB
     - 0 x
     - 0 x
     - 1 x
     - 0 x
     -
   * - staircase_10msps
     - at most 1 LSB
     - 0 x (fclk=1e+07)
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
     - 0 x to 0 x, 3 at ss_hot
   * - power
     - at most 2.2 mW
     - 1.09 x
     -
     -
     -
     -
   * - settling
     - at most 1.2 mV
     - 0.0924 x
     - 0.134 x
     - 0.457 x
     - 0.198 x
     -
   * - settling_mismatch
     - at most 1.2 mV
     -
     -
     -
     -
     - 0.0514 x to 0.577 x, 5 at ss_hot
   * - noise
     - at most 350 uV
     - 268 x (temp=85)
     - 280 x (temp=85)
     -
     - 259 x (temp=85)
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
     - 0.146 x
     - 0.266 x
     - 0.323 x
     - 0.0777 x
     -
   * - stability_mismatch
     - at most 1 mV
     -
     -
     -
     -
     - 0.457 x to 0.936 x, 5 at ss_cold
   * - startup
     - at most 8 cycles
     - 5 x
     - 5 x
     - 5 x
     - 5 x
     -
   * - model_sndr
     - at least 46 dB
     - 47.4 m
     - 48.3 m
     - 47.8 m
     - 48.6 m
     -
   * - model_agreement
     - at most 1 LSB
     - 0 x+m
     - 0 x+m
     - 1 x+m
     - 1 x+m
     -
   * - logic_bench
     - at most 0 failures
     - 0 r
     -
     -
     -
     -
   * - logic_reset
     - at most 0 outputs
     - 0 r
     -
     -
     -
     -
   * - flow_setup_slack
     - at least 0 ns
     - 28.5 f
     -
     -
     -
     -
   * - flow_hold_slack
     - at least 0 ns
     - 0.201 f
     -
     -
     -
     -
   * - flow_violations
     - at most 0 violations
     - 0 f
     -
     -
     -
     -
   * - residue_spread
     - at most 4 mV
     - 1.75 x
     - 0.68 x
     - 0.457 x
     - 2.87 x
     -
   * - **stage_gain_error**
     - at most 0.2 %
     - 0.178 x
     - 0.0951 x
     - 0.0895 x
     - 0.278 x
     -
   * - **stage_offset**
     - at most 0.5 mV
     - 1.74 x
     - 0.913 x
     - 3.27 x
     - 3.93 x
     -
   * - stage_deadzone
     - at most 1 mV
     - 0.239 x
     - 0.543 x
     - 0.407 x
     - 0.453 x
     -
   * - stage_recovery
     - at most 0.5 mV
     - 0.14 x
     - 0.163 x
     - 0.343 x
     - 0.442 x
     -
   * - noise_amplifier_share
     - at least 10 uV
     - 186 x (temp=85)
     - 215 x (temp=85)
     -
     - 155 x (temp=85)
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

At tt, ss_hot and ff_cold and at 10 MS/s every staircase level, each at the centre of its
code, reads its ideal code, and so does every level of the three mismatch samples at ss_hot.
At ss_cold 11 of the 20 levels read one code high. The converter's offset comes from the rest
point of the ring amplifiers and from the charge that the summing-node switches and the
auto-zero switches inject when they open (row stage_offset). The staircase row allows 1 LSB
and is met at every locked corner and in each of the three mismatch samples. At 85 C and 1.7 V
it is missed at fs with 3 LSB, and at ff, where every code-centre level reads within one code,
a level just above a code edge reads two codes low (2 LSB). At sf, 0 C, 1.7 V every level
reads two codes high (2 LSB). These misses stand in ``signoff/pending``. At tt, 85 C, 1.7 V a
level just above a code edge reads one code low, within the row.

The model follows the transistors within one code. On the 20 staircase levels its codes are
the transistors' at tt and ss_hot, and differ by one code at 11 levels at ss_cold (five
higher, six lower) and at 2 at ff_cold (both higher) (row model_agreement).

Settling over supply and temperature
------------------------------------

The settling figures in the tables above hold for the eleven inputs of the settling bench,
whose residues end near both ends of the range (0.30 V and 1.50 V) and mid-range (0.90 V to
1.02 V). With those inputs the settling row holds at every crossing of 1.7 V and 1.9 V with 0 C
and 85 C at tt, ss and ff, and misses at sf, 0 C, 1.7 V, where the pull-up to 1.5 V reads
8.3 mV at 40 ns (``signoff/pending``). Three of those crossings are locked corners (table above). The other nine were run with
``signoff sim signoff/crossed.toml settling --corner NAME --samples 0`` on 2026-12-21 on the
tree of commit b4a92b7, stage 1 extracted, over the eleven inputs of the settling bench, whose
residues end near both ends of the range and mid-range:

=========== ======= ======= ======= ======= ===================
Process     0 C,    0 C,    85 C,   85 C,   Worst error at 40 ns
            1.7 V   1.9 V   1.7 V   1.9 V   (mV, limit 1.2)
=========== ======= ======= ======= ======= ===================
tt          0.91    0.15    0.67    0.03    0.91
ss          (0.46)  0.57    (0.13)  0.29    0.57
ff          0.11    (0.20)  0.04    0.26    0.26
=========== ======= ======= ======= ======= ===================

Figures in brackets are the locked corners ss_cold, ss_hot and ff_cold of the run above. The
nine others were run before stage 1's auto-zero NMOS was widened; in a scratch copy of the
deck at tt, 85 C, 1.7 V a 1.0 um auto-zero NMOS moved the error at 40 ns by 0.003 mV. The settling row of
``signoff/crossed.toml`` holds ff at 85 C and 1.9 V, where the residue near 0.3 V crept before
stage 1's second stage and bias NMOS were widened. It reads 0.27 mV there in the run above.

Power
-----

The power counts the supply and the three reference pins over the 20 conversions of each
staircase run, at 5 MS/s unless marked. The correction logic runs in Icarus in those runs, so
its power is not in these figures. It is given under Correction logic below.

=============== ============ ============ ============ ============ ============
Netlist         tt (mW)      ss_hot (mW)  ss_cold (mW) ff_cold (mW) tt, 10 MS/s
=============== ============ ============ ============ ============ ============
Extracted       1.09         0.70         0.37         2.04         1.13
=============== ============ ============ ============ ============ ============

Noise
-----

The input-referred noise is an estimate, because ngspice has no periodic noise analysis. The
amplifier's share comes from ``.noise`` on the extracted stage 1 held in amplification, and
the sampling and auto-zero shares are kT/C of the MIM capacitors at the corner.

At 85 C, in uV rms at the input:

========== ============ ============ ============ ============
Corner     Amplifier    Sampling     Auto-zero    Total
========== ============ ============ ============ ============
tt         186          111          157          268
ss_hot     215          103          146          280
ff_cold    155          120          170          259
========== ============ ============ ============ ============

Linearity and spectra
---------------------

DNL, INL and the SNDR sweeps come from the model, with parameters characterised at each
corner. The model bench (row model_sndr) converts a coherent 1024-point sine at 2.495 MHz,
0.5 dB below full scale, on a mismatch sample drawn from seed 1.

The model bench and the agreement bench characterise the blocks at the corner's own supply
and temperature. At each corner, in the run above (the model bench with mismatch from seed 1,
the agreement bench without mismatch; ``make linearity`` of 2026-12-21 on commit 7ed9706 gave
the same model figures):

========== ========== ========== ======== ========== ========== ==========
Corner     SNDR (dB)  SFDR (dB)  ENOB     Noise (uV) No dead    Agreement
                                                     zone read  (LSB)
========== ========== ========== ======== ========== ========== ==========
tt         47.37      59.7       7.58     260        0          0
ss_hot     48.35      62.9       7.74     280        1          0
ss_cold    47.81      60.5       7.65     269        0          1
ff_cold    48.56      62.6       7.77     241        0          1
========== ========== ========== ======== ========== ========== ==========

"No dead zone read" counts the stages whose dead-zone test saw no answer in the model's
characterisation, which the model then takes without a dead zone. At ss_hot this is stage 5
of the model's mismatch sample, whose loop still creeps when the test starts; the nominal
stage deck reads a dead zone in every stage there (the stage_deadzone row).

DNL and INL come from a 65536-sample sine histogram of the model at each corner, with the
code edges taken from the cumulative histogram and the INL against the straight line through
the first and last inner code. They come from the same ``make linearity``:

========== ============ ============ ============ ============
Corner     DNL min      DNL max      INL min      INL max
========== ============ ============ ============ ============
tt               -0.581       +0.399       -0.642       +0.388
ss_hot           -0.466       +0.269       -0.458       +0.221
ss_cold          -0.397       +0.427       -0.534       +0.374
ff_cold          -0.414       +0.217       -0.334       +0.295
========== ============ ============ ============ ============

The SNDR stays within 0.3 dB of its value at 2.495 MHz from 15 kHz up, because the model has
no input bandwidth, and it falls with the input amplitude as the quantisation noise stays. The
record "Model linearity" holds both sweeps at every corner.

10 MS/s
-------

At 10 MHz the staircase runs at the typical corner only, as a stretch row
(staircase_10msps). Its worst code error is 0 LSB and the converter draws 1.13 mW there. The
correction logic is timed at 10 MHz in the flow. The model has no limit of its own on the
clock rate, because it does not model settling.

Correction logic
----------------

The correction logic aligns and adds the decisions (its design note, "Correction logic",
gives the registers and the capture edges). Its two testbenches ran in Icarus in the same
run:

=================================================== ==========
Testbench                                           Result
=================================================== ==========
Model-driven testbench, codes checked               4260
Model-driven testbench, states checked under reset  49
Decision-pattern testbench, codes checked           1696
Failures (row logic_bench)                          0
Unknown outputs after reset (row logic_reset)       0
=================================================== ==========

The logic went through the kit's stock OpenROAD flow on sky130hd at 10 MHz, the fastest clock
of the converter, with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries
and a 5 % derate on every delay. The figures come from the flow's reports in the same run:

=================================================== ==========
Figure                                              Value
=================================================== ==========
Worst setup or recovery slack, slow corner          28.5 ns
Worst hold or removal slack, fast corner            0.20 ns
Routing and antenna violations                      0
Standard-cell area (168 cells, 51 flip-flops)       2071 um2
Power at 10 MHz, slow corner                        33 uW
Power at 10 MHz, fast corner                        49 uW
=================================================== ==========

The power is OpenSTA's estimate with its default activity (every input toggling at a tenth of
the clock rate), because no activity file is read. Leakage is negligible, so the power at
5 MHz is about half. The area counts the 48 tap cells and no fill.

Using the model
---------------

Characterise the corner you need with ``signoff sim signoff/thrush_ring.toml model --corner
CORNER`` and take ``thrush_ring_model.txt`` from the run folder
(``build/signoff/thrush_ring.sim.model/spec/model/CORNER/``). It holds the parameters of a
converter with mismatch drawn from seed 1. Compile the model with the correction logic
(``iverilog -g2012 model/thrush_ring_model.sv rtl/correction.sv`` and your own sources) and
instantiate it:

.. code-block:: systemverilog

   thrush_ring_model #(.PARAMETERS("thrush_ring_model.txt"), .SEED(1)) adc (
     .vin(column_voltage), .clk(adc_clock), .rst_n(adc_reset_n),
     .dout(code), .valid(code_valid));

``vin`` is a ``real`` in volts and must hold the settled column voltage at each falling
clock edge. ``SEED`` seeds the sampling noise. The model does not cover the input bandwidth,
the charge that sampling takes from the hold capacitor, clock jitter or settling at clock
rates above 5 MHz. The note "Real-number model" gives its equations and parameters.

Stages
------

The stage deck (``benches/stage.sp``) runs the six stages, each loaded by the next, over 13
conversions. Its figures at each corner, with stage 1 extracted:

================ ========== ========== ========== ==========
Stage            tt         ss_hot     ss_cold    ff_cold
================ ========== ========== ========== ==========
Gain error (%)
1                -0.066     -0.059     -0.029     -0.233
2                -0.176     -0.060     -0.057     -0.196
3                -0.087     -0.095     -0.062     -0.278
4                -0.178     -0.057     -0.051     -0.276
5                -0.085     -0.091     -0.090     -0.269
6                -0.136     -0.033     -0.077     -0.225
Offset (mV)
1                -1.54      -0.75      +0.22      -1.91
2                +1.02      -1.83      +2.02      +2.79
3                +2.37      +0.02      +6.53      +7.85
4                +3.01      -1.09      +6.08      +7.61
5                +2.38      +0.03      +6.49      +7.85
6                +3.47      -0.58      +6.54      +7.56
Rest point (mV)
1                -1.05      -0.51      -1.04      -2.69
2                +1.40      -1.15      -1.06      -0.84
3                -1.05      +0.54      -0.56      -0.66
4                +2.09      -0.96      -0.90      -0.59
5                -1.06      +0.54      -0.58      -0.69
6                +2.11      -0.84      -0.85      -0.70
Dead zone (mV)
1                0.24       0.30       0.41       0.45
2                0.16       0.19       0.24       0.24
3                0.21       0.28       0.22       0.26
4                0.21       0.30       0.22       0.26
5                0.21       0.28       0.22       0.26
6                0.23       0.54       0.34       0.24
Rest current (uA)
1                0.207      0.202      0.222      0.123
2                0.124      0.084      0.141      0.115
3                0.067      0.034      0.060      0.092
4                0.067      0.034      0.060      0.092
5                0.067      0.034      0.060      0.091
6                0.056      0.018      0.039      0.088
================ ========== ========== ========== ==========

The offset is the stage's residue error at VCM, at its output. The rest point is the
amplifier's gate (g) at the end of a quiet conversion less its level at the end of auto-zero,
and the rest current the geometric mean of the output NMOS and PMOS currents there. The dead zone is the span of the summing node over which a slow
charge ramp into it draws no answer from the loop. "none" means that the dead-zone test saw
no answer, because the loop still creeps when the test starts (see the note "Ring
amplifier"). The fits of stages 5 and 6 hold fewer conversions, because the lowest levels
leave the range by stage 5, and the residue error of a stage-3 build depends on its decision
by 1 mV to 3 mV, so their gain errors lean on the decisions that their inputs happen to give.
Stage 6 at tt is the case. It reads -0.136 % here, but with a wider auto-zero NMOS in stage 1
(1.0 um) its inputs moved so that two of its conversions left the range, and its fit read
-0.487 %, while within the conversions of one decision its errors still sloped by about
-0.18 % (attempts record).

Extracted and schematic
-----------------------

This comparison was made before the summing-node switches of stages 2 to 6 and stage 1's
second stage were widened, and before the settling bench held mid-range residues, and has not
been made again. The schematic figures come from ``signoff sim signoff/thrush_ring.toml
staircase settling stage stability noise startup --schematic --samples 0`` of 2026-12-20 on
commit 17f81ad,
which simulates the schematic of stage 1 in place of its layout. The extracted figures beside
them are from the whole run on that commit. Both ran the same circuits as above with the
earlier benches (a stage deck of stages 1, 2, 3 and a stage-6 build, and the default solver
in every deck), so the stage figures here differ from the stage table above. That schematic
carries no wire load, because the drawn stage 1 must match it in LVS. Mismatch samples were
not run on the schematic.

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
settling figure from 0.82 mV to 1.22 mV, over the 1.2 mV limit. The power on the schematic
was within 0.02 mW of the extracted figures at every corner.

Plots
-----

.. image:: plots/staircase.png

The staircase error of each of the 20 levels at the four corners and at 10 MS/s, with the
extracted stage 1.

.. image:: plots/settling.png

The extracted stage-1 residue against its final value at ss_cold, for the eleven inputs of the
settling bench, five of whose residues end mid-range, where the loop is least damped. The band
is the 1.2 mV limit and the dotted line is 40 ns into amplification.

Both plots are made by ``scripts/plots.py`` from the run folder of the run above
(``make plots``).

.. image:: plots/model_spectrum.png

The model's spectrum at tt, at the input of the model_sndr row.

.. image:: plots/model_dnl_inl.png

The model's DNL and INL at tt from a 65536-sample sine histogram. Both plots are made by
``scripts/linearity.py`` (``make linearity``).

.. image:: plots/stage1_layout.png

The drawn stage 1, made by ``scripts/layout_plot.py`` from ``build/layout/stage1.gds``
(``make layout-plot``). The note "Stage 1 layout" gives its floorplan and the
checks.
