Histogram INL against the ideal code edges
==========================================

Seen
----
The first ``make linearity`` of 2026-12-20 read an INL of -2.07 LSB at ff_cold and -1.2 LSB
at tt from the model's 65536-sample sine histogram, with the INL taken against the straight
line through codes 1 and 254. The agreement bench at the same corners gave codes within one
LSB of the transistors, and the model's SNDR was 48.7 dB, so a bow of two LSB did not fit.

Cause
-----
The script compared each code's count with the count that an ideal converter would get from
the arcsine density of the sine. The converter's offset of about one LSB and its gain error
move every code edge against that density, which is steep near the ends of the range, so the
shift read as a DNL pattern that summed to a bow.

Fix
---
``scripts/linearity.py`` now takes the code edges from the cumulative histogram, where edge
k lies at -cos(pi H/N) for the H of N samples below it. The sine's amplitude and offset, and
the converter's own, drop out once the widths are taken against their mean. The same runs
then gave an end-point INL within 0.33 LSB at every corner. Its test widens one code by half
an LSB and checks a DNL of +0.5 there.
