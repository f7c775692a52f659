Bench transient run twice
=========================

Seen
----
The first staircase run took 730 s of CPU time, and its log held two transient analyses
of about 19,400 points each.

Cause
-----
The deck had a ``.tran`` card and a ``run`` command in its control section. In batch mode
ngspice ran the transient for ``run`` and again for the card.

Fix
---
Every transient bench starts its analysis with ``tran`` inside the control section and has
no ``.tran`` card.
