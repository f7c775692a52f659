The drawn stage 1 crept near 0.3 V at ff, 85 C, 1.9 V
======================================================

Seen
----
With stage 1 extracted, at ff, 85 C, 1.9 V (ff_hot_high of ``signoff/crossed.toml``), the
stage-1 residue of an input near 0.3 V ended in a slow exponential creep with a time constant
of about 10 ns, after the pull-down from the previous residue. In ``signoff sim
signoff/crossed.toml settling --corner ff_hot_high`` of 2026-12-21, on the tree of commit
b4a92b7 with stage 1's ring amplifier put back to the sizes of commit 16beeb8 (second stage
1.5 um, bias NMOS 0.63 / 1, in the netlist and the layout table, drawn and extracted again),
its error 40 ns into amplification was 1.43 mV at vin 0.300 V and 1.35 mV at vin 0.31 V,
against 1.2 mV. It did not ring. The locked corners hold fast transistors only at 0 C, and the
crossed configuration ran no settling there, so no run had shown it.

Cause
-----
The residue's last approach is set by the output device that pulled, as it falls into weak
inversion near its rest current. At ff, 85 C, 1.9 V the second stage draws the most current of
any corner, so the gap between vcp and vcn across the bias pair is widest and the output stage
rests with the least current (about 0.11 uA with the sizes of 16beeb8, in the operating-point deck described in the
note "The drawn stage 1 rang at ss_cold when its residue ended mid-range"). Near the bottom of
the range, after a 0.6 V slew, that approach was still 1.4 mV short at 40 ns.

Fix
---
The same change that damped the mid-range ringing at ss_cold: stage 1's ring amplifier has a
second stage 1.5 times as wide and a bias NMOS twice as wide (1.26 / 1), which keeps the gap
from growing where the second-stage current is large. The settling row of
``signoff/crossed.toml`` now holds ff_hot_high; on the sizes of 16beeb8 it reads 1.43 mV, and
on the drawn stage 1 of b4a92b7 0.26 mV (same command, same day). At the other crossings of
1.7 V and 1.9 V with 0 C and 85 C at tt, ss and ff, the same command on b4a92b7 read 0.03 mV
to 0.91 mV (the datasheet's section "Settling over supply and temperature").
