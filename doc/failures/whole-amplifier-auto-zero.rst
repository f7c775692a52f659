Auto-zero around the whole amplifier oscillated
===============================================

Seen
----
With the auto-zero switch moved from v1 to the output, the output stage enabled during
sampling and the output reset removed, the stage-1 output oscillated through the whole
sampling phase at tt with about 250 mV peak to peak and a 4.5 ns period, so C_AZ stored a
random level and the residue errors ran from -200 mV to +150 mV. A four-unit MIM load
switched onto the output while sampling did not stop it. At ff_cold the loop came to rest.

Cause
-----
While sampling the loop has a feedback factor of 1 and about half the load it has in
amplification, and the auto-zero switch in series with C_AZ adds a pole of its own (g lagged
the output by about 1 ns). This is the case of the second review of the plan.

Fix
---
None taken. The auto-zero stays around the input inverter.
