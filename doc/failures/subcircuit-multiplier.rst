Multiplier on a subcircuit ignored
==================================

Seen
----
An inverter subcircuit instantiated with ``m=4`` drew the same current as with ``m=1``.

Cause
-----
ngspice 45 does not apply ``m`` on an X line to the kit's device subcircuits inside it.

Fix
---
``ringamp`` takes the parameters ``wi`` and ``wo`` for its input inverter and output
stage, and each stage passes its own values.
