Real-number model
=================

``model/thrush_ring_model.sv`` is a SystemVerilog model of the whole converter for chip
simulations. It takes the input as a ``real``, converts it with the stage equations below,
and drives the same ``rtl/correction.sv`` as the transistor benches, so ``dout`` and
``valid`` come out with the converter's latency. Its parameters are read from a text file
that the characterisation at a corner writes, and the model holds no typed value of any of
them.

Ports and parameters
--------------------

=============== ========= ===================================================================
Name            Kind      Function
=============== ========= ===================================================================
vin             in, real  converter input in volts
clk             in        converter clock; stage 1 samples ``vin`` on each falling edge
rst_n           in        active-low reset of the correction logic
dout[7:0]       out       code
valid           out       high when ``dout`` holds the code of a sample taken after reset
PARAMETERS      parameter path of the parameter file (an untyped string parameter, because
                          Icarus cannot pass a typed string parameter down)
SEED            parameter seed of the sampling noise
=============== ========= ===================================================================

Stage equations
---------------

Each stage holds its input ``x`` (about VCM) and decides against the ladder taps 5/8 and 3/8
of the reference span, each moved by its own comparator's trip offset. The residue is

    residue = VCM + (1 + e) ((2 + m) x - (1 + m) dac) + 2 rest + injection

where ``dac`` is VREFP - VCM, 0 or VREFN - VCM for the decisions +1, 0 and -1, ``e`` is the
stage's gain error, ``m`` its capacitor ratio error (Cs/Cf = 1 + m), ``rest`` the point at
which the ring amplifier's input comes to rest against its auto-zero level, and
``injection`` the rest of the offset. The factor 2 on ``rest`` is the noise gain of the
flip-around MDAC. The ring amplifier stops at the near edge of its dead zone, coming from its
reset level VCM, so the residue is moved towards VCM by the dead zone at the summing node
times the noise gain over two. The residue cannot leave the rails. The three flash
comparators read the stage-6 residue against the taps 2/8, 4/8 and 6/8, each with its own
offset. Sampling noise is added to ``vin`` at every sample, drawn from ``$dist_normal`` with
the seed.

Odd stages and the flash decide on the falling edge and even stages on the rising edge. Each
stage's comparator lines rise 3 ns after the edge that makes it decide and fall 2 ns after
the next edge, as the comparators reset.

Parameter file
--------------

One parameter a line, as ``name value`` in volts (ratios for ``gain_error`` and
``cap_mismatch``). Lines starting with ``#`` are comments. The model stops with an error if a
parameter is missing, unknown or given twice.

================================ ==============================================================
Name                             Meaning
================================ ==============================================================
vdd, vrefp, vcm, vrefn           supply and references as the stages saw them (means of their
                                 values at the instants the residues were sampled)
noise_rms                        input-referred noise of stage 1 from the noise deck
stageN_gain_error                e of stage N
stageN_cap_mismatch              m of stage N
stageN_rest                      rest point of stage N at its summing node
stageN_injection                 the residue offset that the rest point does not explain
stageN_deadzone                  dead zone of stage N at its summing node
stageN_hi_offset                 trip level of the upper comparator of stage N against its
                                 tap, referred to the stage input
stageN_lo_offset                 the same for the lower comparator
flashN_offset                    trip level of flash comparator N against its tap
================================ ==============================================================

Characterisation
----------------

``model/characterise.py`` runs three decks at the corner through the models and cells that
signoff supplies, each in its own folder. Each deck runs at the corner's supply: a
``.param vdd`` with the corner's value follows the bench's own lines, because ngspice keeps
the later of two definitions. The characterisation stops with an error when the supply of a
composed deck, or the supply that the stage deck's record shows at its sampling instants,
differs from the corner's by more than 0.5 %.

- the stage deck (``benches/stage.sp``), which converts its levels through all six stages.
  The characterisation stops it after the ninth conversion, the quiet repeat of the
  dead-zone test, because the conversions beyond the range that follow only serve the
  recovery row. For each stage the dead zone and rest point come from its charge-ramp test
  and quiet repeat, read as in ``benches/stage_figures.py``. The residue errors of the conversions in
  range, with the dead zone undone, are fitted as ``a 2x - b dac + c``, and ``e`` and ``m``
  follow from (1 + e)(2 + m) = 2 (1 + a) and (1 + e)(1 + m) = 1 + b. The offset ``c`` less
  twice the rest point is the injection.
- ``benches/comparator_offsets.sp``, which bisects the trip level of all fifteen comparators at
  once, each behind the input network and clock buffer of the comparator deck, in 13 steps
  down to 37 uV.
- the noise deck (``benches/noise.sp``), whose ``input_uv`` sets ``noise_rms``.

With ``--seed N`` the stage deck and the comparator deck draw the kit's device mismatch
(including the MIM capacitors, 0.58 % sigma per unit in the kit's model) from that seed, so the
parameters describe one mismatched converter. Without it they are nominal.

Note that ``m`` is poorly determined in a stage whose inputs in the stage deck span little
within one decision. In the agreement benches of the ``make test`` on commit 7816978, which
characterise the circuit without mismatch (stage 1 extracted), the fit read ``m`` as 0.7 %
to 1.7 % in stage 3 and up to 0.7 % in stage 4 over the four corners, and under 0.3 % in the
other stages, where the capacitor ratio is exact. Stage 3's inputs without a decision span
only about 40 mV there. The fitted residues still match the deck's to within the fit residual
that the characterisation prints for each stage, so the effect on the codes is small, as the
agreement bench shows.

Benches
-------

================== ============================================================================
Bench              What it does
================== ============================================================================
model              characterises the corner with mismatch drawn from seed 1, runs the model on
                   a coherent 1024-point sine at bin 511 (2.495 MHz at 5 MS/s), 0.5 dB below
                   full scale, and prints ``sndr_db``, ``sfdr_db`` and ``enob``
                   (``benches/model_sndr.py``)
agreement          characterises the corner without mismatch, runs the transistor staircase
                   deck, runs the model on the same 20 levels and prints
                   ``max_difference_lsb`` (``benches/agreement.py``)
make linearity     runs the model bench at the four corners, then a 65536-sample sine
                   histogram and frequency and amplitude sweeps on each corner's parameters
                   (``scripts/linearity.py``), and writes the linearity record
================== ============================================================================

The agreement compares the nominal model with the nominal transistors, because the same seed
draws different values in two different netlists.

Using the model
---------------

Characterise the corner you need, for example ``signoff sim signoff/thrush_ring.toml model
--corner ss_hot``, and take ``thrush_ring_model.txt`` from its run folder
(``build/signoff/thrush_ring.sim.model/spec/model/ss_hot/`` unless ``--out`` says otherwise). Then instantiate
the model with the file:

.. code-block:: systemverilog

   thrush_ring_model #(.PARAMETERS("thrush_ring_model_ss_hot.txt"), .SEED(3)) adc (
     .vin(column_voltage), .clk(adc_clock), .rst_n(adc_reset_n),
     .dout(code), .valid(code_valid));

Compile it with ``rtl/correction.sv`` (``iverilog -g2012``). The model samples ``vin`` at the
falling clock edge, so ``vin`` must hold the settled column voltage there. It does not model
the input bandwidth, the hold capacitor's charge sharing, or clock jitter.
