Dead-zone test read a creeping loop as no response
==================================================

Seen
----
At ss_hot the stage deck stopped with "the dead-zone test moved the residue by 3.65 mV down
and -0.03 mV up", on a design that settles, so no stage figure was printed at that corner.

Cause
-----
The test pushes charge into the summing node 45 ns into amplification and looks for the
output to answer both ways. At ss_hot the stage-1 residue was still creeping down by a few
millivolts then, which hid the upward answer.

Fix
---
The deck repeats the test's conversion without the test one period later, and the post
script reads the residue and the summing node as the difference between the two, so a creep
common to both cancels. Its tests hold a 2 mV creep with and without an answer.
