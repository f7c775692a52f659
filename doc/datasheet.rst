thrush-ring datasheet
=====================

thrush-ring converts one column-shared image sensor signal of 0.3 V to 1.5 V into an 8-bit
code at 5 MS/s. It is a pipeline of six 1.5-bit stages and a 2-bit flash. Each stage is a
flip-around MDAC on ``cap_mim_m3_1`` units around an actively-biased ring amplifier, and
SystemVerilog correction logic aligns and adds the redundant decisions.

Every figure in this datasheet is from the schematic, with junction areas on every device
and estimated wire loads, from the whole run ``signoff run signoff/thrush_ring.toml`` of
2026-12-19 unless a line says otherwise. No layout has been drawn yet.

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

=========================================== ======= ====== ====== ======= ======= ===========
Figure                                      Limit   tt     ss_hot ss_cold ff_cold Status
=========================================== ======= ====== ====== ======= ======= ===========
Staircase, worst code error (LSB)           1       1      1      1       1       met
Staircase at 10 MS/s, tt (LSB)              1       1                             met, stretch
Power at 5 MS/s (mW)                        2.2     0.937                         met
Stage-1 residue error at 40 ns (mV)         1.2     0.04   3.21   0.96    0.04    open
Stage-1 input noise at 85 C (uV rms)        350     252    266            254     met
Comparator offset sigma, 30 samples (mV)    20      8.41                          met
Ringing over the last 20 ns (mV)            1       0.10   0.15   0.24    0.06    met
Start-up, cycles to the first correct code  8       5      5      5       5       met
Stage-1 residue error spread (mV)           4       2.13   0.98   0.77    5.84    open
=========================================== ======= ====== ====== ======= ======= ===========

At tt and ff_cold the staircase codes are mostly exact. At both ss corners most codes read
one below ideal: the stage residues there carry about -4 mV to -5 mV of offset each (stage 1
in the settling bench), which adds to about -1 LSB at the input. The staircase row still
holds, but with little margin at ss. A staircase run at ss_hot with the simulator's step
held under 0.1 ns (``tran 0.5n ... 0 0.1n``, on a copy of the deck) gave the same 20 codes
as the bench, whose step is held under 0.5 ns.

The noise figure is an estimate: the amplifier's share comes from ``.noise`` on stage 1
frozen in amplification (163 uV at tt), and the sampling (111 uV) and auto-zero (157 uV)
shares are kT/C of the MIM capacitors at the corner. The power counts the supply and the
three reference pins. The correction logic runs in Icarus during the benches, so its power is
not in that figure. It will come from the flow's report, which is not built yet.

Block figures from the same run:

========================================== ======= ======= ======= ======= =======
Figure                                     Limit   tt      ss_hot  ss_cold ff_cold
========================================== ======= ======= ======= ======= =======
Clock non-overlap gap (ns)                 1.5..4  2.25    3.07    3.00    1.73
Early phase lead (ns)                      1..2.5  1.56    2.17    2.04    1.16
Slowest phase edge (ns)                    1       0.50    0.59    0.62    0.42
Clock generator power (uW)                 100     58.7
Input switch on-resistance (Ohm)           500     204     286     233     135
Comparator decision, 1 mV (ns)             3       1.20    1.36    2.41    0.91
Comparator kickback, net a side (fC)       1       0.86    0.78    0.77    0.92
Ladder current (uA)                        5       3.49    3.02    3.16    4.08
Ring amplifier dead zone, widest (mV)              0.057   0.131   0.008   0.094
========================================== ======= ======= ======= ======= =======

The dead zone is the span of the summing node over which the amplifier's net output current
stays under the current that would move its stage's load by 1 mV in 20 ns, with the output
held at 0.9 V.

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

The staircase error of each of the 20 levels at the four corners and at 10 MS/s.

.. image:: plots/settling.png

The stage-1 residue against its final value at tt for the four inputs of the settling
bench. The band is the 1.2 mV limit and the dotted line is 40 ns into amplification.

Both plots are made by ``scripts/plots.py`` from the run folder (``make plots``).
