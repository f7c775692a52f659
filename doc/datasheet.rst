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

@RUN@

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

@SUMMARY@

Each row at each corner, in the same run:

@CORNERS@

@NOTES@

Power
-----

The power counts the supply and the three reference pins over the 20 conversions of each
staircase run, at 5 MS/s unless marked. The correction logic runs in Icarus in those runs, so
its power is not in these figures. It is given under Correction logic below.

@POWER@

Noise
-----

The input-referred noise is an estimate, because ngspice has no periodic noise analysis. The
amplifier's share comes from ``.noise`` on the extracted stage 1 held in amplification, and
the sampling and auto-zero shares are kT/C of the MIM capacitors at the corner.

@NOISE@

Linearity and spectra
---------------------

DNL, INL and the SNDR sweeps come from the model, with parameters characterised at each
corner. The model bench (row model_sndr) converts a coherent 1024-point sine at 2.495 MHz,
0.5 dB below full scale, on a mismatch sample drawn from seed 1.

@LINEARITY@

10 MS/s
-------

At 10 MHz the staircase runs at the typical corner only, as a stretch row
(staircase_10msps). @TENMSPS@ The correction logic is timed at 10 MHz in the flow. The
model has no limit of its own on the clock rate, because it does not model settling.

Correction logic
----------------

@LOGIC@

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

@STAGES@

The rest point is the amplifier's gate (g) at the end of a quiet conversion less its level
at the end of auto-zero. The dead zone is the span of the summing node over which a slow
charge ramp into it draws no answer from the loop. "none" means that the dead-zone test saw
no answer, because the loop still creeps when the test starts (see the ring amplifier's
note).

Extracted and schematic
-----------------------

@SCHEMATIC@

Plots
-----

.. image:: plots/staircase.png

The staircase error of each of the 20 levels at the four corners and at 10 MS/s, with the
extracted stage 1.

.. image:: plots/settling.png

The extracted stage-1 residue against its final value at ss_hot, the slowest corner, for the
six inputs of the settling bench. The band is the 1.2 mV limit and the dotted line is 40 ns
into amplification.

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
