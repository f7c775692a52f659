Stage deck step too long for the comparators
============================================

Seen
----
In the whole run ``signoff run signoff/thrush_ring.toml`` of 2026-12-20 (the run inside
``make test``, before this fix), the stage deck at ff_cold gave a stage gain error of
0.81 %, a summing offset of 5.9 mV and a recovery of 412 mV, where the previous whole run
had given 0.28 %, 3.9 mV and under 0.5 mV on the same design. Its post log showed stage 2
deciding 0 at 1.18 V and stage 3 deciding 0 at 1.47 V, 130 mV and 420 mV above the 1.05 V
threshold, after which stage 3 and the stage-6 build sat at the supply.

Cause
-----
The deck had been moved from a step held under 0.1 ns to one held under 0.2 ns to save
time. At ff_cold the StrongARM latches regenerate in a few tens of picoseconds, and with the
longer step the simulator resolved some of them the wrong way. The same run folder, with
only the step changed back to 0.1 ns, gave right decisions in every conversion, a gain
error of 0.28 %, a summing offset of 3.97 mV and a recovery of 0.31 mV.

Fix
---
The stage deck holds its step under 0.1 ns again, as the settling, stability and stage-1
settling decks do, with the reason beside the ``tran`` line. The staircase and start-up
decks keep 0.5 ns: a trial of 1 ns gave the same codes at tt, but was not kept, because the
redundancy of the stages would hide a wrong decision near a threshold. The crossed-corner
record was made again with the 0.1 ns stage deck, as its stage figures had come from the
0.2 ns one.
