A shorter bias NMOS shorted nets in the ring amplifier's channel
================================================================

Seen
----
With the bias NMOS of stage 1's ring amplifier drawn 0.5 um long instead of 1 um,
``signoff sim signoff/stage1.toml`` refused to extract stage 1 because the ports pa and pa_n
were shorted. With 0.5 um of extra room after that device, ``signoff run signoff/stage1.toml
--only lvs`` found v1 joined to vdd instead.

Cause
-----
``layout/stage1.py`` places each row of the ring amplifier from left to right, so every
device's columns (its two terminals and its gate column 0.5 um beyond) follow the lengths of
the devices before it. Each pin runs in met1 straight up or down to its net's track in the
channel, so a pin of the NMOS row and one of the PMOS row that land in the same column join
wherever their runs overlap. A shorter bias NMOS moved the columns of every device after it.
The shorts were not traced wire by wire; the nets that joined (pa and pa_n, then v1 and vdd,
which reaches the bias NMOS's gate as vdd_n) all have pins beside those moved columns.

Fix
---
The bias NMOS keeps its 1 um length and takes twice the width (1.26 / 1), which gives it
about the same conductance, so every column of the channel stays where it was; DRC and LVS
are clean. A change of length in that row needs its columns checked against the other row's.
