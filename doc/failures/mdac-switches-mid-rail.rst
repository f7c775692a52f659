MDAC switches off at ss_cold
============================

Seen
----
In the MDAC harness at ss_cold (1.7 V, 0 C) stage 1 crept for the whole amplification
phase and missed its final value by tens of millivolts, whatever the amplifier size.

Cause
-----
The feedback, DAC and bottom-plate switches were CMOS pairs of 1.8 V devices. Near VCM,
at 0.9 V, the NMOS has 0.8 V of gate drive and the PMOS as little, against thresholds of
about 0.7 V with body effect at ss_cold, so both were nearly off. The summing-node switch
never brought the summing node to VCM in 94 ns (it stayed 20 mV away).

Fix
---
Every switch that can sit mid-rail is a pair of ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``
(the PMOS at its minimum length of 0.35 um).
