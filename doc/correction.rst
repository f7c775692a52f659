Correction logic
================

The correction logic turns the stage decisions of the pipeline into the 8-bit
output code. Each of the six 1.5-bit stages reports two comparator outputs, and
the flash reports a thermometer code. The logic captures every decision on the
clock edge that follows its comparison, delays it in a shift register until the
flash decision of the same sample has arrived, and adds the decisions with their
stage weights. The module is ``correction`` in ``rtl/correction.sv``. It is
synthesisable and uses only ``clk`` and ``rst_n`` as clock and reset.

Ports
-----

=========  =========  =====  =========================================================
Port       Direction  Width  Function
=========  =========  =====  =========================================================
clk        input      1      converter clock (CLK), both edges are used
rst_n      input      1      active-low reset, clears every register when asserted
hi         input      6      bit i-1 is high when the input of stage i is above 1.05 V
lo         input      6      bit i-1 is high when the input of stage i is below 0.75 V
flash      input      3      flash thermometer code, bit 0 from the 0.6 V comparator
dout       output     8      output code
valid      output     1      dout comes from a sample taken wholly after reset
=========  =========  =====  =========================================================

Code
----

Stage i gives b = 2 when ``hi`` is high, 0 when ``lo`` is high and 1 when
neither is. Both high cannot occur with ordered thresholds and is read as 1.
The flash gives F, the number of ones in ``flash``, so a bubble in the
thermometer code is tolerated. The output code is

   code = 64 b1 + 32 b2 + 16 b3 + 8 b4 + 4 b5 + 2 b6 + F

The sum is formed one bit wider and saturated to 0..255, although with these
weights it cannot exceed 255.

Timing
------

Stage 1 samples the input at the falling edge of ``clk`` in cycle n. The table
gives the edge that captures each decision of that sample. Odd stages and the
flash are captured on rising edges, even stages on falling edges.

================  ==========================================
Decision          Captured on
================  ==========================================
stage 1           rising edge n+1
stage 2           falling edge after rising edge n+1
stage 3           rising edge n+2
stage 4           falling edge after rising edge n+2
stage 5           rising edge n+3
stage 6           falling edge after rising edge n+3
flash             rising edge n+4
dout and valid    registered on rising edge n+5
================  ==========================================

The latency is therefore 4.5 clock periods from the sampling instant. A bench
finds the code of a sample on the fifth rising edge after the falling edge that
took it, and reads it a quarter period after that edge.

The comparators change their outputs within their decision time after a clock
edge (at most 3 ns, the comparator_decision row) and never in the last 1 ns
before one, and they reset at least 1.5 ns after the edge that captures them.
Every capture register therefore sees at least 1 ns of setup and 1.5 ns of
hold.

Registers
---------

=====================================  ============  ====  =================================
Register                               Clock edge    Bits  Contents
=====================================  ============  ====  =================================
stage2_fall, stage4_fall, stage6_fall  falling       2     even-stage decisions
stage1_delay                           rising        8     stage 1 over four samples
stage2_delay, stage3_delay             rising        6     three samples each
stage4_delay, stage5_delay             rising        4     two samples each
stage6_delay, flash_count              rising        2     one sample each
valid_delay                            rising        4     samples captured since release
dout, valid                            rising        9     output
=====================================  ============  ====  =================================

A generic Yosys synthesis (``synth -top correction``) gives 51 flip-flops, 6 of
them on the falling edge, and 53 logic gates.

Reset and valid
---------------

Asserting ``rst_n`` clears every register at once, so ``dout`` is 0 and
``valid`` is low while reset is held. After release, ``valid`` goes high on the
fifth rising edge and stays high until the next reset. That edge carries the
first sample whose stage-1 decision was captured after the release, and every
later decision of a sample is captured later still.

You should release ``rst_n`` at least 1 ns away from a rising edge of ``clk``.
A release that coincides with an edge may or may not count that edge, which
moves the first valid code by one cycle.

Simulation in ngspice
---------------------

``rtl/correction_cosim.sv`` wraps the logic for the XSPICE ``d_cosim`` model
with Icarus Verilog. It has one input vector and one output vector, and
``d_cosim`` connects the first node of each list to the leftmost bit.

======  ===========================================================================
Vector  Bits from the left
======  ===========================================================================
in      clk, rst_n, hi1, lo1, hi2, lo2, hi3, lo3, hi4, lo4, hi5, lo5, hi6, lo6,
        f1, f2, f3 (f1 is the 0.6 V flash comparator)
out     valid, dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0
======  ===========================================================================

Build it with ``make rtl``, which writes ``build/rtl/correction_cosim.vvp``, and
load it with::

   .model correction d_cosim simulation="ivlng"
   + sim_args=["$ROOT/build/rtl/correction_cosim.vvp"]

Feed the inputs through ``adc_bridge`` and take the outputs back through
``dac_bridge``. Set the bridge delays to 1 ps (``rise_delay`` and
``fall_delay``, ``t_rise`` and ``t_fall``), because XSPICE defaults to 1 ns.

Checking
--------

``make test-logic`` and the logic bench of ``signoff/thrush_ring.toml`` run
``benches/logic.py``. It compiles two testbenches with Icarus, runs them, and
prints ``failures`` (the sum of both) and ``unknown_outputs``. It exits non-zero
without figures when a compile or a run fails or ends early.

- ``benches/logic_tb.sv`` drives the real-number model, with the ideal parameter
  file ``tests/cases/model_ideal.txt``, so that the whole path from ``vin`` to
  ``dout`` is checked. It applies every code centre, both sides of every code
  edge, the ends of the range and levels beyond them up to the rails, and 1000
  random levels. It checks ``dout`` against floor((vin - 0.3 V) / LSB), limited
  to 0 to 255, a quarter period after the fifth rising edge, and ``valid``
  against the time of the last release. Reset is asserted and released in both
  clock phases and 1 ns from both kinds of edge, at 5 MHz and at 10 MHz. After
  the first assertion, any unknown output counts in ``unknown_outputs``.
- ``tests/correction_tb.sv`` drives the comparator lines directly, with random
  and illegal patterns, flash bubbles and random values in the half period
  before each capture, from a power-up with unknown inputs, at 5 MHz and then
  10 MHz. It checks every valid code against its own sum of the decisions.

The planted fault ``fault_logic`` takes stage 3 from one clock too early in its
delay line. Both testbenches catch it.

Implementation
--------------

``flow/run.sh`` takes ``correction`` through the kit's stock OpenROAD flow on
sky130hd (``flow/config.mk``, ``flow/constraint.sdc``) at 10 MHz, the fastest
clock of the converter, with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
-40 C) libraries and a derate of 5 % on every delay. The logic bench's and the
flow's figures are in the datasheet.

Reading codes in a bench
------------------------

The staircase and start-up decks write ``v(clk)``, ``v(valid)`` and
``v(dout7)`` to ``v(dout0)`` with ``wrdata`` (``wr_singlescale`` and
``wr_vecnames`` set), and the start-up deck adds ``v(vdd)``. The post scripts
read these columns by name and take the logic threshold as half the largest
``v(clk)``. Each exits non-zero with a one-line reason when its file is missing,
empty, garbled or too short. ``make test-scripts`` runs their tests.

``benches/staircase_codes.py`` takes level k from falling clock edge first + k
(edges counted from 0) and reads its code at the latency-th rising edge after
that, plus a quarter of the median clock period. The ideal code of level k is
floor(256 (k + 0.5) / levels), computed in integers. It prints one line per
level and ``max_error_lsb``. A level whose ``valid`` is low, or whose reading
time lies beyond the data, counts as an error of 256.

``benches/startup_codes.py`` finds the time t1 after which ``v(vdd)`` stays
within 1 % of its last value. Edge 0 is the first rising clock edge after t1.
It prints ``cycles``, the first edge j (j = 1, 2, ...) at which ``valid`` is
high and the code is within 1 of the expected code.

==========================  ===========  ================================
Script option               Default      Meaning
==========================  ===========  ================================
staircase ``--file``        codes.txt    data file in ``$SIGNOFF_DIR``
staircase ``--levels``      20           number of levels
staircase ``--first``       2            falling edge of level 0
staircase ``--latency``     5            rising edges from sample to code
startup ``--file``          startup.txt  data file in ``$SIGNOFF_DIR``
startup ``--code``          (required)   expected code
==========================  ===========  ================================
