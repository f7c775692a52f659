StrongARM comparator
====================

The ``strongarm`` cell is a StrongARM latch with an inverter on each latch node. It
resets while ``clk`` is low and decides on the rising edge. Every sub-ADC threshold of the
converter (0.6 V to 1.2 V) uses the same cell, clocked from a local two-inverter buffer.

Ports
-----

====== ========= ===========================================================
Port   Direction Function
====== ========= ===========================================================
inp    in        signal input (hold capacitor or residue)
inn    in        reference input (ladder tap)
clk    in        high: evaluate and hold, low: reset
outp   out       high when v(inp) > v(inn) at the rising edge of clk
outn   out       high when v(inp) < v(inn) at the rising edge of clk
vdd    supply    1.7 V to 1.9 V
vss    supply    ground, body of every NMOS
====== ========= ===========================================================

Operation
---------

While ``clk`` is low, four PMOS switches pull the latch nodes (``latch_p``,
``latch_n``) and the input-pair drains (``drain_p``, ``drain_n``) to vdd, so both
outputs are low. When ``clk`` rises, the tail turns on and the input pair discharges its
drains. The drain on the side of the higher input falls faster, the latch NMOS turn on and
the cross-coupled pair regenerates. ``latch_p`` falls when ``inp`` is higher, so
``outp`` rises.

Once the latch has decided, the low latch node is held by its NMOS stack and the high one
by its PMOS. No input can turn the pull-up of the low node back on, so the decision holds
until ``clk`` falls even when the residue amplifier feeding ``inp`` resets and its output
swings by several hundred millivolts. The cell draws no static current.

Low common mode
---------------

At 0.6 V and ss, 0 C, the kit's ``nfet_01v8`` is nearly off (threshold 0.73 V at
L = 0.25 um in an operating-point run with 0.1 V on the drain). The input pair and the
latch NMOS are ``nfet_01v8_lvt``, whose threshold in the same run is 0.57 V to 0.59 V for
L = 0.35 um to 0.5 um. Short LVT devices have a higher threshold, so the input pair uses
L = 0.4 um. The 0.6 V threshold remains the slowest case at every corner.

Kickback cancellation
---------------------

When the tail turns on, the gate of each input device takes up its channel charge and the
overlap charge of its falling drain. Without cancellation, an input pair of this gate
area drew about 8 fC a side at 1.2 V and ss_cold, far above the 1 fC allowed. Each input therefore also drives the gate of an
LVT device (``XMcancel_p``, ``XMcancel_n``) whose source and drain sit on ``clk_slow``.
Its channel exists during reset and collapses as ``clk_slow`` rises, returning about the
charge that the input device draws. Its gate area equals that of the input device, so the
two charges track over the input range and the corners. It is narrower than the input
device, so an input far below the other one, whose device never turns on, also nets under
1 fC. ``XRslow`` (about 7 kOhm) delays ``clk_slow`` so that the return coincides with the
draw for clock edges of 0.1 ns to 0.3 ns.

Note that the cancellation is complete only once the drains have fallen. Around the clock
edge each input still sees up to 2.1 fC (inputs near each other) or 5.1 fC
(signal 0.45 V to 0.75 V away from the reference). The ladder taps carry decoupling
capacitors for this reason (see the reference ladder note).

Sizes
-----

================================ ======================== ================================================
Devices                          Size (um)                Reason
================================ ======================== ================================================
XMinp, XMinn (LVT)               3.5 / 0.4                2.4 ns at 0.6 V, ss_cold, and 6.5 mV offset sigma
XMtail                           4 / 0.15                 twice the width gains 3 % at 0.6 V, ss_cold
XMlatch_np, XMlatch_nn (LVT)     1.4 / 0.3                5 mV offset sigma at the input, early turn-on
XMlatch_pp, XMlatch_pn           0.6 / 0.15               light latch nodes
XMreset_lp, _ln, _dp, _dn        0.42 / 0.15              the reset phase lasts about 100 ns
XMcancel_p, XMcancel_n (LVT)     1.5 / 0.93               gate area of XMinp, see above
XRslow (res_high_po)             0.35 / 6                 about 7 kOhm, delays clk_slow
XMout_pn, XMout_nn               0.5 / 0.15               hold the outputs low in reset
XMout_pp, XMout_np               1 / 0.15                 10 fF rises in 0.26 ns at 1.05 V, ss_cold
================================ ======================== ================================================

Matched devices are written out one by one with nf = 1, so each draws its own mismatch.
The input pair and the latch NMOS set the offset. Runs of the comparator bench with the
mismatch of all other devices removed gave 6.5 mV for the input pair alone. A regular
``nfet_01v8`` latch (1 / 0.15) gave 9.7 mV alone, because it turns on later, when the input
pair has less gain left. In earlier runs of the same kind the PMOS latch, the switches
and the cancellation devices added under 0.5 mV together.

Results
-------

All figures are from the schematic (junction areas set, no wire loads inside the cell).
The offset comes from the comparator bench (``benches/comparator.sp``), run as::

    signoff sim signoff/thrush_ring.toml comparator --corner CORNER -j 1 --out build/run/cmp --samples 30

The other figures come from the block bench ``benches/strongarm_timing.sp``, run as::

    signoff sim signoff/thrush_ring.toml strongarm_timing --corner CORNER -j 1 --out build/run/cmp

=========================================== ======= ======= ======= ======= ====================
Figure                                      tt      ss_cold ss_hot  ff_cold Requirement
=========================================== ======= ======= ======= ======= ====================
Offset sigma, 30 samples (mV)               8.41    8.48    8.86    8.13    10 target, 20 limit
Decision time, 1 mV, worst threshold (ns)   1.20    2.41    1.36    0.91    under 3 at ss_cold
Decision time at 1.05 V (ns)                0.29    0.43    0.40    0.22
Kickback, net per decision (fC)             0.86    0.77    0.78    0.92    under 1 a side
Kickback, peak, inputs 1 mV apart (fC)      1.94    1.65    1.57    2.14
Kickback, peak, signal far from tap (fC)    4.76    4.03    4.40    5.07
Hold failures (4 cases)                     0       0       0       0       0
Power with clock buffer, 5 MHz (uW)         1.13    0.97    1.05    1.29
=========================================== ======= ======= ======= ======= ====================

The worst decision time is at the 0.6 V threshold at every corner. The offset mean of the
30 samples at tt is -1.6 mV, and the bench gives -0.48 mV without mismatch. It comes from
the kickback, which lands on a 2 pF hold capacitor on one side and on a decoupled ladder
tap on the other. At 5 MS/s the fifteen comparators of the converter take under 20 uW
together.

A sample of the offset bench takes about 3 s of CPU time (87 s for the 30 samples at tt,
including the model load). The bench bisects the input source in 13 steps of one
transient each and reports ``v(inp) - v(inn)`` at the trip point. A device that favours
``outp`` gives a negative figure. This sign was checked on a scratch copy of the bench
with a known source in series with ``inp``: 5 mV and 20 mV of either sign moved the figure
by the same amount within 0.02 mV.

What the timing bench holds
---------------------------

Every comparator in ``strongarm_timing`` has its own copy of the local clock buffer,
driven from a 5 MHz source with 1 ns edges through 50 Ohm, and 10 fF on each output. The
buffer gives the comparator edges of about 0.2 ns at tt.

* Decision time: inputs 1 mV apart at each of the five thresholds, each from a source
  through 100 Ohm. The time runs from ``clk`` at half supply to ``outp`` at half supply.
* Kickback: the charge drawn from each input source, as net 10 ns after the edge and as
  the largest excursion in the first 4 ns. The same run places signals at 0.3 V and 1.5 V
  against the 0.75 V and 1.05 V taps.
* Hold: inputs 10 mV apart behind 5 kOhm and 200 fF, moved 400 mV against the decision
  3 ns after it, at 0.75 V and 1.05 V. The winner must stay high and the loser low until
  ``clk`` falls, and both outputs must be low in reset.
* Ladder taps and the reference drop, reported in the reference ladder note.

Schematic
---------

::

                  vdd           vdd               vdd           vdd
                   |             |                 |             |
     clk --o[XMreset_lp]   [XMlatch_pp]      [XMlatch_pn]   [XMreset_ln]o-- clk
                   |             |                 |             |
     outp <--<|----+------ latch_p               latch_n ------+----|>--> outn
                                 |                 |
                           [XMlatch_np]      [XMlatch_nn]
                                 |                 |
     clk --o[XMreset_dp]---- drain_p             drain_n ----[XMreset_dn]o-- clk
                                 |                 |
                     inp ---[XMinp]               [XMinn]--- inn
                                 |                 |
                                 +----- tail ------+
                                          |
                                clk ---[XMtail]
                                          |
                                         vss

     clk ---[XRslow]--- clk_slow
     inp ---[XMcancel_p: gate]   source and drain on clk_slow
     inn ---[XMcancel_n: gate]   source and drain on clk_slow

The gates of ``XMlatch_pp`` and ``XMlatch_np`` connect to ``latch_n``, and those of
``XMlatch_pn`` and ``XMlatch_nn`` to ``latch_p``. The inverters are ``XMout_pn`` and
``XMout_pp`` (outp) and ``XMout_nn`` and ``XMout_np`` (outn).
