Regulated replica bias lost on gain error
=========================================

Seen
----
A second candidate bias regulated a replica of one third of an amplifier's second stage
until its pair dropped vdd less the gate drives that a replica output PMOS and NMOS need at
the rest current, from a beta-multiplier reference with its own start-up. The amplifier had
three source units (5.33 / 2, low threshold), a pair switch, a vcp clamp and a 1 kOhm
degeneration under M2N. It held the rest current's mismatch (exp(3 sigma) of 1.98 to 2.36
over 50 seeds at ss_cold and ss_hot in a DC harness) and met settling (0.68 mV, 0.55 mV to
0.93 mV over five seeds at ss_hot) and stability (0.35 mV, 0.20 mV to 0.64 mV at ss_cold)
on the schematic, with the 0.42 um summing-node switches. In the stage deck at the four
crossings its gain error reached 1.11 % (stage 4 at fs, 85 C, 1.7 V), its offset 2.96 mV to
6.36 mV, and the dead zone of stage 5 was not read at fs, 85 C, 1.7 V.

Cause
-----
The replica is held at the rest current, so away from balance the loop gain is that of the
first cut's output devices at 0.2 um and 0.3 um, and at fast, hot corners drain-induced
barrier lowering still takes it. The offset follows M2N against the input inverter, as in
every candidate. The bias holds two regulated loops and a reference, each with its own
start-up and stability to show.

Fix
---
Not taken further. The replica-chain bias with a source above M2P gave a lower gain error at
the same crossings (0.87 % at worst) with one loop, and once the next stage's summing switch
was widened both met settling at ss_hot on the schematic. The attempts record lists both
candidates side by side.
