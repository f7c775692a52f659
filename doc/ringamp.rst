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
              C_AZ     M1P                    M2P ---- vcp ------ M3P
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
vdd    supply    1.7 V to 1.9 V
vss    supply    ground
====== ========= ===========================================================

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
M1N, M1P                         wi, 2 wi /   minimum length keeps v1 fast. A gain of about
                                 0.15         10 is traded for stability at ss_cold
az switch (LVT pair)             0.42 / 0.15, the trip point sits mid-rail, where a 1.8 V
                                 0.42 / 0.35  pair hardly conducts at ss_cold
M2P, M2N                         1, 0.5 /     same ratio as the input inverter, so the two
                                 0.15         trip points track
MBP (LVT, own well at vcp)       0.42 / 0.35  vcp can fall far enough to drive M3P hard near
                                              the top of the range at 1.7 V
MBN                              0.42 / 1.5   the shortest tried that leaves both output
                                              devices in weak inversion at rest at tt
M3P, M3N                         wo, wo/2 /   stage 1 slews 0.6 V in under 20 ns at tt
                                 0.15
C_AZ                             4 units      auto-zero kT/C of 157 uV at 85 C
================================ ============ =============================================

Dead zone
---------

The stability bench measures the dead zone of each amplifier with its summing node swept
at 10 uV/ns through VCM after an auto-zero, and the output held at 0.9 V. The dead zone is
the span of the summing node over which the net output current is too small to move the
stage's own load by 1 mV in 20 ns: 15 nA for stage 1 (300 fF), 7.5 nA for stage 2
(150 fF) and 2 nA for stage 6 (40 fF). The results are in the datasheet.

Known limits of this cut
------------------------

The amplifier settles and rests at tt, but the corners are not yet met. Near the top of
the residue range at ss (1.7 V), M3P has about 0.2 V across it, its drive collapses and
the loop rings or creeps (stability and settling at ss_cold). At ff_cold the final approach
through the dead zone is slow. The attempts made so far are in the attempts record.
