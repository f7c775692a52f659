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
and the output stage (PMOS width in um, NMOS half that). ``w2``, ``wbn`` and ``waz`` set the
second stage, the bias NMOS and the auto-zero NMOS, as the table below gives.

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
az switch (LVT pair)             waz / 0.15,  the trip point sits mid-rail, where a 1.8 V
                                 0.42 / 0.35  pair hardly conducts at ss_cold. waz is 0.42
                                              in stages 2 to 6 and 0.7 in stage 1, where
                                              the NMOS's charge cancels part of the
                                              PMOS's on g and so lifts the rest point
M2P, M2N                         w2, w2/2 /   same ratio as the input inverter, so the two
                                 0.15         trip points track. The current returns vcp
                                              and vcn quickly after a slew. w2 is 1.5 in
                                              stages 2 to 6 and 2.25 in stage 1, whose
                                              drawn wiring slows vcp and vcn
MBP (LVT, own well at vcp)       0.63 / 0.35  vcp can fall far enough to drive M3P hard near
                                              the top of the range at 1.7 V
MBN                              wbn / 1      with the high-threshold M3P, a shorter MBN
                                              keeps the dead zone and lets vcn drive M3N
                                              near 0.3 V at ss_hot. wbn is 0.63 in stages
                                              2 to 6 and 1.26 in stage 1, where it keeps
                                              the wider second stage's gap from growing
                                              at ff, 85 C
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
``.ci/run`` made on a fresh clone of commit 5a422d7 on 2026-12-21, with stage 1 extracted, and
from the crossed rows of the same run. Each miss stands in ``signoff/pending``.

The auto-zero stores the input inverter's trip point, not the whole amplifier's, so the
amplifiers come to rest up to 2.7 mV from the level at which they were auto-zeroed. The
summing-node switches of stages 2 to 6 are four times wider than the minimum, so that the
stage ahead settles into them quickly, and the charge they inject when they open puts the
residues of stages 3 to 6 up to 7.9 mV high at ss_cold and ff_cold. In stage 1 the 0.7 um
auto-zero NMOS cancels part of the charge that the auto-zero PMOS leaves on g, and its residue
sits between -1.9 mV and +0.2 mV. Referred to the summing node, the stage offsets are 0.9 mV
to 3.9 mV against the 0.5 mV of the error budget. Over the pipeline they add up to less than
half an LSB at tt, ss_hot and ff_cold, where every staircase level, each at the centre of its
code, reads its ideal code. At ss_cold 11 of the 20 levels read one code high.

The gain near balance is finite, so the stage gain error is 0.23 % to 0.28 % in every stage
but stage 2 at ff_cold, against 0.2 %, and 0.03 % to 0.18 % at the other corners.

Stage 1's rest current is 0.12 uA to 0.22 uA over the four corners, and the output stages of
stages 2 to 6 rest at 18 nA to 0.14 uA. Settling is 0.09 mV to 0.46 mV 40 ns into
amplification at the four corners, for residues near both ends of the range and mid-range, and
at most 0.58 mV over the five mismatch samples at ss_hot. At the nine other crossings of 1.7 V
and 1.9 V with 0 C and 85 C at tt, ss and ff it is 0.03 mV to 0.91 mV (tt, 0 C, 1.7 V the
largest), in the settling bench of ``signoff/crossed.toml`` run on 2026-12-21 on the tree of
commit b4a92b7 with stage 1 extracted, before its auto-zero NMOS was widened. The dead zone is
0.16 mV to 0.54 mV at the summing node in every stage at the four corners, and a conversion
after an input beyond the range differs by at most 0.44 mV from one after an input inside it.
Under mismatch at ss_cold the ringing of the five samples is 0.46 mV to 0.94 mV.

Off the locked corners the rest point and the dead zone follow the balance of NMOS and PMOS.
At fs, 85 C and 1.7 V the second stage's slow PMOS raises vcn late: in the crossed run of the
same ``.ci/run`` the stage gain error is 1.53 %, the ringing of stage 6 1.45 mV (a tail, not
an oscillation) and the staircase 3 LSB, while stage-1 settling is 0.10 mV. At ff, 85 C, 1.7 V
the staircase reads 1 LSB with a gain error of 0.76 %, but every level 0.05 LSB above its code
edge reads two codes low. At sf, 0 C, 1.7 V, where stage 1's output stage rests with the
least current, its pull-up to 1.5 V reads 8.3 mV at 40 ns, and every staircase level reads two
codes high. Every
attempt that moved these figures, and the three changes of the bias that were built against
them, are in the attempts record.
