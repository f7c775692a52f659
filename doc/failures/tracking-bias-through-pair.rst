Tracking current through the pair ended the pull-up in a tail
=============================================================

Seen
----
A third candidate fed most of the pair's current from long mirrors of a shared replica of
the output stage and pair, added at vcp and vcn, with the second-stage inverter carrying the
rest. Wired straight to vcp and vcn, the output slewed at a few millivolts a nanosecond and
settling at ss_hot read 364 mV. With switches on v1 in series with the sources, stability at
ss_cold read 8.65 mV and 7.75 mV to 8.96 mV over five seeds. A four times wider pair PMOS
brought stability to 1.22 mV, but the rest current then spread 8 to 11 times over corners
and the offset reached 12 mV at ff, 85 C.

Cause
-----
A tracking current that keeps flowing while the second stage slews holds vcp or vcn a pair
drop from the rail. A switch on v1 cuts it only after v1 has moved by the switch's
overdrive and the saturation margin it leaves the source, and the low-threshold switches
that keep the sources saturated at ss, 0 C, 1.7 V still pass 2 uA to 3 uA with v1 0.2 V
above rest. That current holds vcp above the pair PMOS's threshold and the pull-up ends in a
tail. A wider pair PMOS lowers vcp, but the pair's resistance then follows the NMOS alone.

Fix
---
Not taken further. In the replica-chain candidate the source sits above M2P, so M2P cuts it as
v1 rises.
