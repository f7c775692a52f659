Pipeline stages and core
========================

Each stage is a 1.5-bit flip-around MDAC. Cs and Cf are equal banks of
``cap_mim_m3_1`` units (4.85 um square, about 50 fF) with their top plates on the summing
node: four units each in stage 1, two in stage 2 and one in stages 3 to 6.

Stage ports
-----------

======== ========= =========================================================
Port     Direction Function
======== ========= =========================================================
vin      in        stage input (the column hold node for stage 1)
out      out       residue, 2 vin - VDAC
vrefp    in        1.5 V reference
vcm      in        0.9 V reference and summing-node level
vrefn    in        0.3 V reference
th_hi    in        upper threshold, 1.05 V (ladder tap t5)
th_lo    in        lower threshold, 0.75 V (ladder tap t3)
ps, ps_n in        late sampling phase and complement
pse,     in        early sampling phase and complement
pse_n
pa, pa_n in        amplification phase and complement
hi       out       vin above th_hi, valid from the early edge through amplification
lo       out       vin below th_lo, same timing
vdd, vss supply
======== ========= =========================================================

Sampling
--------

While ``ps`` is high, the bottom plates of Cs and Cf follow vin, the summing node is held
at VCM, the amplifier is auto-zeroed and its output is reset to VCM. Stage 1 samples
through ``bootstrap_switch``; the later stages use low-threshold CMOS gates, because
their inputs are driven by the ring amplifier ahead.

The sample is fixed at the falling edge of ``pse``: the summing-node switch and the
auto-zero switch open together, and ``ps`` opens the bottom-plate switches 1 to 2 ns
later. The comparators are clocked by ``pse_n`` through two inverters, so they decide
after the summing node floats, while the stage ahead is still in feedback and drives vin.
Their kickback therefore reaches the previous stage's output, which settles it out, but
not the floating sample.

Amplification
-------------

While ``pa`` is high, Cf closes around the amplifier and ``dac_switch`` connects Cs to
VREFP (``hi``), VREFN (``lo``) or VCM. The DAC selects are gated by ``pa``, so a late
decision only delays the DAC step. Every switch that can sit mid-rail is a low-threshold
pair, because a 1.8 V pair barely conducts near 0.9 V at ss_cold.

Core
----

``adc_core`` holds the six stages, the ladder, the clock generator and the flash. Odd
stages sample on phi1 and even stages on phi2. The flash compares the stage-6 residue with
0.6 V, 0.9 V and 1.2 V. It is clocked like an odd stage, from ``phi1e_n`` through two
inverters, because stage 6 amplifies on phi1.

Stage 1 is drawn (``layout/stage1.py``) and every bench that holds it simulates its
extraction, so its netlist carries no estimated load. Stages 2 to 6 stay schematic and carry
estimated wire loads: 15 fF on each stage output, 9 fF on the summing node (with the bottom
plate of C_AZ), 8 fF on each bottom-plate net, and loads on the ring amplifier's inner nodes.
The core carries 40 fF on each phase, reference and shared threshold line (about 300 um of
metal 2 past six stages). Stage 6 drives two MIM units besides the flash, so its loop sees
the load of stages 3 to 5.

Changes from the plan
---------------------

=============================================== ==============================================
Plan                                            Design, and why
=============================================== ==============================================
``ringamp`` ports sum out az az_n vdd vss       two more ports, ``en`` and ``en_n``. The output
                                                stage must stay off until the feedback closes,
                                                which is the amplification phase, not the
                                                auto-zero phase
comparators clocked by ps_n                     clocked by pse_n through two inverters (second
                                                review, case 1)
auto-zero follows ps                            auto-zero on pse (second review, case 2)
one amplifier size                              ``wi`` and ``wo`` scale with the stage load;
                                                ngspice ignores ``m`` on a subcircuit here
output floats while sampling                    reset to VCM while sampling
MDAC switches of 1.8 V devices                  low-threshold pairs (see the design failures)
``ringamp`` inner nodes inside the cell         g, v1, vcp, vcn and x are ports, so the
                                                schematic stages carry their wire loads and the
                                                drawn stage 1 holds no ideal element
stage 6 drives the flash alone                  two MIM units on its output, against ringing
                                                under mismatch at ss_cold
=============================================== ==============================================
