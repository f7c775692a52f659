Ring amplifier
==============

``ringamp`` is the residue amplifier of every stage. It is a chain of three inverters
behind an auto-zero capacitor, and the second stage is split by a back-to-back PMOS and
NMOS whose gates sit at ground and at the supply. That pair sets the offset between the
two second-stage outputs, and with it the dead zone in which both output devices are off,
where a self-biased ring amplifier would use a large bias resistor.

.. code-block:: text

                        vdd                    vdd                vdd
                         |                      |                  |
              C_AZ     M1P                    M2P ---- vcp ------ M3P (high Vt)
   sum ---||--- g ---+--|>o--+-- v1 ---+--------|        |          |
                     |       |         |     MBP (gate vss)        +---- out
                     +--az---+         |        x                  |
                       switch          |     MBN (gate vdd)        |
                                       |        |                  |
                                       +------ M2N ---- vcn ------ M3N
                                                |                  |
                                               vss                vss

Ports
-----

====== ========= ===========================================================
Port   Direction Function
====== ========= ===========================================================
sum    in        summing node of the MDAC (top plates of Cs and Cf)
out    out       residue output
az     in        high: input inverter shorted, its trip point stored on C_AZ
az_n   in        complement of az
en     in        high: output stage enabled (amplification)
en_n   in        complement of en
g      inner     input inverter gate, top plate of C_AZ
v1     inner     input inverter output
vcp    inner     gate of the output PMOS, well of MBP
vcn    inner     gate of the output NMOS
x      inner     middle of the bias pair
vdd    supply    1.7 V to 1.9 V
vss    supply    ground
====== ========= ===========================================================

The inner nodes are ports so that the schematic stages 2 to 6 can carry their estimated wire
loads (3 fF on g, 2 fF on v1, 2.5 fF on vcp, 1.5 fF on vcn and 1 fF on x) outside the cell.
Stage 1 is drawn, so its amplifier carries the extracted capacitances instead, and the
shared cell stays free of ideal elements for LVS.

Parameters ``wi`` and ``wo`` scale the input inverter (NMOS width in um, PMOS twice that)
and the output stage (PMOS width in um, NMOS half that).

=========== ===== ===== ================================================
Instance    wi    wo    Load
=========== ===== ===== ================================================
stage 1     4     4     stage 2 input, 200 fF, and its two comparators
stage 2     2     2     stage 3 input, 100 fF
stages 3-5  2     1     next stage input, 100 fF
stage 6     2     0.84  the three flash comparators
=========== ===== ===== ================================================

Operation
---------

The stage drives ``az`` with its early sampling phase. While it is high, the input
inverter is shorted, and C_AZ (four MIM units, 200 fF) holds VCM on the summing-node side
and the trip point on the gate side. The auto-zero switch opens together with the
summing-node switch, so the sample is fixed at the early edge.

The stage drives ``en`` with its amplification phase. While ``en`` is low, vcp is held at
vdd and vcn at vss, so the output stage is off during sampling and during the
non-overlap gaps. Without this the amplifier runs open loop in the gap after the
summing node floats, and the output is thrown to a rail. The stage also resets ``out`` to
VCM while it samples, so the amplifier slews by at most 0.6 V.

In amplification the output slews with one output device fully on. Near the final value
the input inverter leaves saturation, vcp and vcn return towards their rest levels, and
the output device that was on falls into weak inversion. The loop then settles with the
slow output pole of a device carrying tens of nanoamps, which is what keeps it stable.

Sizes
-----

================================ ============ =============================================
Device                           W / L (um)   Reason
================================ ============ =============================================
M1N, M1P                         wi, 2 wi /   minimum length keeps v1 fast. At 0.35 um the
                                 0.15         gain rose from about 10 to 75, but the loop
                                              relaxation-oscillated
az switch (LVT pair)             0.42 / 0.15, the trip point sits mid-rail, where a 1.8 V
                                 0.42 / 0.35  pair hardly conducts at ss_cold
M2P, M2N                         1.5, 0.75 /  same ratio as the input inverter, so the two
                                 0.15         trip points track. The current returns vcp
                                              and vcn quickly after a slew
MBP (LVT, own well at vcp)       0.63 / 0.35  vcp can fall far enough to drive M3P hard near
                                              the top of the range at 1.7 V
MBN                              0.63 / 1     with the high-threshold M3P, a shorter MBN
                                              keeps the dead zone and lets vcn drive M3N
                                              near 0.3 V at ss_hot
M3P (high threshold)             wo / 0.15    stays off at rest by a wider margin, and its
                                              lower leakage halves the gain error at ff
M3N                              wo/2 / 0.15  stage 1 slews 0.6 V in under 20 ns
C_AZ                             4 units      auto-zero kT/C of 157 uV at 85 C. Its top
                                              plate faces g, so the plate's capacitance to
                                              the substrate loads sum, not the gain node
================================ ============ =============================================

Dead zone and rest point
------------------------

The stage deck measures each stage's dead zone and rest point in its own loop. In its eighth
conversion, once the loop has come to rest, a bench current source pushes charge into the
summing node and pulls it back, so that the node would ramp at about 50 uV/ns: up for 10 ns,
down for 20 ns and up again. While the loop is inside its dead zone the summing node follows
the ramp. Once the loop answers, the output moves and holds the node. The dead zone is the
span of the summing node over the ramp, read against the same instants of the ninth
conversion, which repeats the eighth without the ramp. The rest point is the gate's level
at the end of that repeat less its level at the end of auto-zero.

Known limits of this cut
------------------------

The figures below come from the whole run ``signoff run signoff/thrush_ring.toml`` that
``make test`` made on 2026-12-20 on commit 7816978, with stage 1 extracted, and from the
crossed-corner record of the same day. Each miss stands in ``signoff/pending``.

The auto-zero stores the input inverter's trip point, not the whole amplifier's, so every
loop comes to rest 0.4 mV to 3.5 mV below the level at which it was auto-zeroed. Referred to
the summing node, the stage offsets are 1.5 mV to 3.9 mV against the 0.5 mV of the error
budget. Added up over the pipeline, they shift the transfer by more than half an LSB, and
every staircase code reads one below ideal at tt, ss_hot and ff_cold.

The gain near balance is finite, so the stage gain error is 0.28 % at ff_cold (stages 3 and
4), against 0.2 %, and 0.12 % to 0.19 % at the other corners.

At ss_hot the residue near 0.3 V approaches through a slow tail, with the output NMOS in
weak inversion. Stage 1 is 1.22 mV from its final value 40 ns into amplification, against
1.2 mV, and up to 2.83 mV in the worst of five mismatch samples. In the same tail the
dead-zone tests of stages 5 and 6 see no answer, so the stage deck gives no dead zone for
them there. At ss_cold the residue is still settling at the sampling instant, so the
conversion after an input beyond the range differs by 0.55 mV from one after an input inside
it.

Where the loop answers, the dead zone is 0.16 mV to 0.38 mV at the summing node. Under
mismatch at ss_cold one sample of five leaves stage 2 without a dead zone, and it rings by
2.26 mV.

Off the locked corners the rest point and the dead zone follow the balance of NMOS and PMOS.
At fs, 85 C and 1.7 V the slow output PMOS cannot pull the loop back in time: in the
crossed run of the same ``make test`` settling is 9.3 mV, the gain error 1.67 % and the
ringing 1.65 mV. The sf and ff crossings at 1.7 V also miss settling or gain. Every attempt that moved these figures is in the attempts record.
