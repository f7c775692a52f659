Reference ladder
================

The ``ladder`` cell divides the span between VREFP (1.5 V) and VREFN (0.3 V) into eight
equal steps of 150 mV with ``sky130_fd_pr__res_high_po`` resistors. Its seven taps give
the sub-ADC thresholds. The taps that comparators use carry MIM decoupling capacitors,
which hold them against comparator kickback.

Ports
-----

====== ========= ==================================================
Port   Direction Function
====== ========= ==================================================
vrefp  in        1.5 V, from its source through 100 Ohm
vrefn  in        0.3 V, from its source through 100 Ohm
t1     out       0.45 V, spare
t2     out       0.6 V, one flash comparator
t3     out       0.75 V, lower threshold of the six stages
t4     out       0.9 V, one flash comparator
t5     out       1.05 V, upper threshold of the six stages
t6     out       1.2 V, one flash comparator
t7     out       1.35 V, spare
vss    supply    resistor bodies and capacitor bottom plates
====== ========= ==================================================

Resistors
---------

Each segment is one ``res_high_po`` device of w = 0.69 um and l = 90 um, with its body on
``vss``. The length is set by the ladder current at ff_cold, where the resistors are at
their low corner. There the ladder draws 4.1 uA, under the 5 uA that keeps the drop in
each 100 Ohm reference source under 0.5 mV. The segment is about 43 kOhm at tt.

The width of 0.69 um keeps the segments matched. From the kit's matching coefficient for
this resistor, a segment varies by about 0.26 % (one sigma), which moves the middle taps
by about 0.5 mV. This is an estimate from the coefficient and was not simulated.

Tap decoupling
--------------

The taps need decoupling. Each comparator returns its kickback charge within the
decision, so the net charge on a tap is under 1 fC a comparator, but around the clock edge
the charge on each input runs up to 2.1 fC with inputs near each other and 5.1 fC with
the signal far from the tap. Three comparators fire together on t3 and on t5. With only
the estimated wiring (60 fF on t3 and t5, 20 fF on the flash taps), the worst tap moved by
47 mV while the comparators decided, more than the 30 mV that the stage redundancy
tolerates, and at the flash taps such an error enters the code directly.

t3 and t5 therefore carry 10 MIM units each (about 0.5 pF) and t2, t4 and t6 carry 4
units each. With them no tap moves by more than 9.7 mV at any corner. t1 and t7 are
spare and carry none. The capacitors take about 750 um2 of MIM in all.

After a disturbance, t5 returns with a time constant of about 45 ns (80 kOhm seen from the
tap with 0.56 pF at tt, a hand estimate), so about a tenth of it is left when the
comparators of the other clock phase fire 100 ns later.

Sizes
-----

================================ ========================== ===========================================
Devices                          Size (um)                  Reason
================================ ========================== ===========================================
XR1 to XR8 (res_high_po)         0.69 / 90                  4.1 uA at ff_cold, res low
XCt3, XCt5 (cap_mim_m3_1)        15.3 / 15.3, 10 units      three comparators fire together
XCt2, XCt4, XCt6 (cap_mim_m3_1)  9.7 / 9.7, 4 units         one flash comparator each
Cwire_t3, Cwire_t5               60 fF                      estimated wiring past six stages
Cwire_t2, Cwire_t4, Cwire_t6     20 fF                      estimated wiring to the flash
================================ ========================== ===========================================

Results
-------

All figures are from the schematic and come from ``benches/strongarm_timing.sp``, run as::

    signoff sim signoff/thrush_ring.toml strongarm_timing --corner CORNER -j 1 --out build/run/cmp

The bench feeds the ladder from 1.5 V and 0.3 V sources through 100 Ohm. Three
comparators sit on t5 and three on t3, with signals at 0.3 V, 2 mV above the tap and 1.5 V,
and one comparator sits on each flash tap. All fire on the same clock edge. The tap error
is the largest excursion of any of t2 to t6 in the 4 ns after the edge.

=========================================== ======= ======= ======= ======= =============
Figure                                      tt      ss_cold ss_hot  ff_cold Requirement
=========================================== ======= ======= ======= ======= =============
Ladder current (uA)                         3.49    3.16    3.02    4.08    at most 5
Drop in a 100 Ohm reference source (mV)     0.35    0.32    0.30    0.41    at most 0.5
Worst tap movement while deciding (mV)      8.1     8.8     7.5     9.7     about 30
=========================================== ======= ======= ======= ======= =============

The 47 mV without decoupling comes from a scratch copy of the same bench at ff_cold, with
the five capacitors removed and the wiring estimate kept. The bench holds three of the six
comparators on t3 and t5, and those of the other clock phase are left out.

Schematic
---------

::

    vrefp -[XR8]- t7 -[XR7]- t6 -[XR6]- t5 -[XR5]- t4 -[XR4]- t3 -[XR3]- t2 -[XR2]- t1 -[XR1]- vrefn
                             |          |          |          |          |
                           XCt6       XCt5       XCt4       XCt3       XCt2
                             |          |          |          |          |
                            vss        vss        vss        vss        vss

Every resistor body is on ``vss``, and the bottom plate of every capacitor is on ``vss``.
