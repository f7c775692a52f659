Stage 1 layout
==============

The first pipeline stage is drawn by ``layout/stage1.py``, a klayout.db script
of placements and wires. ``make layout`` runs it from the project root and
writes ``build/layout/stage1.gds`` with the top cell ``stage1``. Each block of
the schematic is a cell of its own in that file (``bootstrap_switch``,
``mdac_array``, ``ringamp``, ``switches``, ``sum_switch``, ``dac_switch``,
``clock_inverters`` and ``strongarm``, placed twice), so you can open or check
a block alone. ``make layout-plot`` redraws the picture below.

.. image:: plots/stage1_layout.png
   :alt: Stage 1 layout

The cell is 145.9 um by 68.5 um and holds 101 transistors, two poly resistors
and 31 MIM units, 16 of them dummies.

Floorplan
---------

The blocks sit in two tiers with a bus below them. The floorplan is built
around the capacitor array, so that the nets on its plates (``bs``, ``bf`` and
``sum``) stay short and the phase lines stay away from ``sum`` and ``g``.

* The upper tier holds, from left to right, the bootstrapped switch with its
  boost and pump capacitors above it, the Cs and Cf array, the summing-node
  switch pair (``sum_switch``) and the ring amplifier with C_AZ on its left.
* The lower tier holds, from left to right, the comparator for ``hi``
  (mirrored), the comparator clock inverters, the comparator for ``lo``, the
  DAC reference selection and the MDAC switches. The DAC and the MDAC switches
  sit under the array.
* The bus is a set of horizontal met2 lines under the lower tier, one for each
  port and phase. A block port leaves its block on a met2 track and drops to
  its bus line on a met3 riser in the gap beside the block. ``out`` takes the
  top bus line, next to ``vrefp``.

``bs``, ``bf``, ``sum`` and ``ckc`` do not use the bus. ``bs`` and ``bf``
each have a met3 line under the array. The ``bs`` line runs from a short
riser at the output of the bootstrapped switch to one riser that the DAC
output (``bot``) and the ``bs`` port of the MDAC switches share. The ``bf``
riser comes up from the MDAC switches 5.95 um to the right of the ``bs``
riser, and the risers of ``out``, ``vcm`` and the switch phases lie between
the two. ``ckc`` is one met2 line at the height of the
comparator clock ports that passes over the clock inverters, with one met3
riser down to the inverter output.

vss runs as a met1 strap under each tier, and the two straps are joined on the
left. vdd is one met2 line between the tiers, fed by a met3 riser from the well
rail of each block. There is a single substrate net, vss, and every p-tap is on
it.

Every block is built the same way. NMOS devices stand in one row over a
substrate tap, PMOS devices hang in one row under an n-well tap, and the
channel between the rows holds one met2 track for each net. Each transistor is
a single finger with 0.29 um of diffusion on each side of its gate, so the
extracted ad, as, pd and ps are those of the schematic. Its gate is brought in
li to a met1 column beside the device, so that gate, source and drain all leave
in met1 straight across the channel to their tracks. The track order of each
block is chosen so that an NMOS pin always ends below a PMOS pin of another net
in the same column. If you move a device, check the block again with LVS.

Devices that the schematic puts on a well of their own have one: the top-plate
PMOS of the bootstrapped switch sits in an n-well tapped to ``top``, and the
low-threshold bias PMOS ``mbp`` of the ring amplifier sits in an n-well tapped
to ``vcp``. The 8 um input PMOS ``m1p`` is drawn as two 4 um fingers.

Summing-node switch
-------------------

``xsn`` and ``xsp`` have a cell of their own with a three-track channel
(``pse``, ``vcm``, ``pse_n``). The two drains on ``sum`` are aligned, so
``sum`` is a single 3 um met1 column from drain to drain, which leaves the
cell on the right at the height of the ``vcm`` track. Both gates leave on the
left, so the ``vcm`` terminals lie between ``sum`` and the gate columns. The
``pse`` track is one pitch below the ``sum`` stub and the ``pse_n`` track one
pitch above it. The cell stands on the vss strap of the upper tier, just
below the left edge of the C_AZ plate, and ``sum`` rises 1.9 um in met3 to
that plate.

Capacitor array
---------------

Cs and Cf are four units each of ``sky130_fd_pr__cap_mim_m3_1``, 4.85 um
square, on a pitch of 7.0 um across and 6.45 um up. The top plates (capm) are
all on ``sum``. The bottom plates follow a common-centroid pattern, so both
capacitors have their centroid at the middle of the block:

.. code-block:: text

   D  D  D  D  D  D
   D  s  f  f  s  D
   D  f  s  s  f  D
   D  D  D  D  D  D

   s: Cs, plate on bs     f: Cf, plate on bf     D: dummy, both plates on vss

The bottom plates are joined as follows:

* The two middle units of each row are one met3 plate across their column gap
  (``bs`` in the lower row, ``bf`` in the upper row).
* Where a lower unit's right tab and an upper unit's left tab of the same net
  meet at a corner between four units, a met2 jog joins them. This joins the
  outer lower ``bf`` unit on the left to the middle ``bf`` pair, and the
  middle ``bs`` pair to the outer upper ``bs`` unit on the right.
* Four met2 drops reach the lines under the array. ``bs`` drops from the
  outer upper-left unit and from its middle pair. ``bf`` drops from the
  left-hand corner jog and from the outer lower-right unit.

Each drop runs down the middle of a column gap, so it passes 0.7 um from the
dummy plates. The bottom dummy row is joined over the drops by 0.5 um met3
bridges only.

Each real top plate is reached by one via3 near the edge that faces the row
gap, and a 0.4 um met4 strap along the row gap joins the tops and leaves on
the right. The units are not covered with met4, because the extraction counts
met4 over a plate as about 0.1 fF/um\ :sup:`2` from top to bottom plate, or
2.1 fF for each fully covered unit.
The dummy ring has its met3 plates merged into one piece, except between the
two right-hand dummies where ``sum`` leaves. Each dummy's top is tied to the
ring through a via3 in the nearest gap, so LVS drops the dummies as shorted
devices.

Any met3 that is not part of a plate must stay 1.34 um from every capm, and
bottom plates of different nets need capm edges 1.54 um apart. The pitch above
and the positions of the ``bs`` and ``bf`` lines (1.7 um and 3.0 um below the
array) follow from these two rules. C_AZ (four units, tops on ``g`` and one
merged plate on ``sum``) and the capacitors of the bootstrapped switch keep the
full met4 cover over a via3 array.

Separation and wire loads
-------------------------

``sum`` runs in met4 from the array to a via3 on the C_AZ plate and reaches the
summing-node switch through the plate. ``g`` runs from the C_AZ tops in met4 to
a via stack just beside C_AZ and then along one short track to the inverter
gates and the auto-zero switch. The phase lines reach the ring amplifier from
the bus on its right side, more than 20 um from C_AZ. No phase line, no bus
line and ``ckc`` runs within 3 um of ``sum`` outside the summing-node switch.

The couplings of the phase lines, ``ckc`` and the bus to ``sum`` and ``g``, in
fF, as extracted before and after the floorplan above:

=======  ================  =============  ==============  ===========
Net      sum, before       sum, now       g, before       g, now
=======  ================  =============  ==============  ===========
pse      0.391             0.025          0.066           0.066
pse_n    0.866             0.031          0.024           0.024
ps       0.001             0              0               0
ps_n     0.013             0              0               0
pa       0                 0              0               0
pa_n     0.007             0              0               0
ckc      0                 0              0               0
vin      0.103             0              0               0
vcm      1.116             0.376          0               0
out      0.004             0              0               0
=======  ================  =============  ==============  ===========

hi, lo, th_hi, th_lo, vrefp and vrefn couple to neither net. The ``g``
couplings come from the auto-zero switches inside the ring amplifier, which
was not changed. Both are under 0.1 fF and they differ by 0.042 fF.

The wiring capacitances of the loaded nets, total and to vss:

=======  =============  ============  ==========  =========
Net      Before (fF)    To vss        Now (fF)    To vss
=======  =============  ============  ==========  =========
sum      47.8           10.8          21.9        6.9
g        17.6           2.6           17.5        2.6
bs       72.6           22.6          38.7        15.1
bf       48.9           16.6          20.9        10.5
out      20.0           5.7           21.2        7.4
ckc      23.1           7.3           17.6        6.8
v1       11.0           2.4           11.0        2.4
vcp      7.7            3.6           7.7         3.6
=======  =============  ============  ==========  =========

``sum`` couples 1.7 fF to ``bs`` and 1.7 fF to ``bf`` (11.3 fF and 11.7 fF
before), and 10.9 fF of its total is C_AZ's met4 cover over its own plate.
``bs`` couples 5.1 fF to ``bf`` (12.7 fF before).

Most of what is left on ``bs``, ``bf`` and ``ckc`` is inside the blocks. The
DAC's transmission gates put about 12 fF on ``bot``, because their terminal
columns run side by side across an 18-track channel. The output of the
bootstrapped switch carries 5.0 fF, and the MDAC switches carry 2.7 fF on
``bs`` and 5.0 fF on ``bf``. The array carries about 12 fF on each plate net, of
which about 5 fF is plate to substrate. Each comparator carries 6.7 fF on its
clock. To bring ``bs`` well under 20 fF, you would have to redraw the DAC
transmission gates and the output of the bootstrapped switch.

Ring amplifier
--------------

The ring amplifier is drawn last, by ``ringamp()`` alone. A table of sizes at
the top of that function sets every device, and any device wider than 4 um is
split into equal fingers. The region above the ring amplifier is kept free up
to the top of the cell, so the block can grow to about twice its area there.
Its phase risers are placed from its right edge, and ``sum`` and ``g`` enter
from its left, so neither moves when it grows. A new device needs a place in
one of its rows and its nets in the track order.

Ports
-----

Every port is labelled in the top cell on drawn metal of its own net.

==========  =====  =====================================
Port        Layer  Place
==========  =====  =====================================
vin         met2   bus line, left end
out         met2   bus line, left end
vrefp       met2   bus line, left end
vcm         met2   bus line, left end
vrefn       met2   bus line, left end
th_hi       met2   bus line, left end
th_lo       met2   bus line, left end
ps, ps_n    met2   bus lines, left end
pse, pse_n  met2   bus lines, left end
pa, pa_n    met2   bus lines, left end
hi, lo      met2   bus lines, left end
vdd         met2   vdd line between the tiers, left end
vss         met1   vss strap of the lower tier, left end
==========  =====  =====================================

``sum``, ``g`` (met3), ``bs`` and ``bf`` (met3, on their lines under the
array) are labelled too, so that a bench can probe them on the extracted
netlist.

Verification
------------

The schematic is ``netlist/stage1.sp`` with the subcircuits in
``netlist/bootstrap_switch.sp``, ``netlist/ringamp.sp``,
``netlist/dac_switch.sp`` and ``netlist/strongarm.sp``. ``signoff/stage1.toml``
gives ``stage1`` that list of files as its schematic, so LVS compares the
subcircuits through ``stage1``.

You can check the layout and extract it with:

.. code-block:: text

   make layout
   signoff run signoff/stage1.toml --only drc,lvs -j 2
   signoff extract signoff/stage1.toml stage1

The last command writes ``build/extracted/stage1.spice``, the netlist with
wiring capacitance that the benches simulate. The couplings and loads above
are read from its C lines.

Every bench of ``signoff/thrush_ring.toml`` that holds stage 1 (staircase, settling,
stage, stability, noise and start-up, with their mismatch rows) simulates the extracted
stage 1, with the other blocks from their schematics. You can run one of them at the
typical corner with:

.. code-block:: text

   signoff sim signoff/thrush_ring.toml settling --corner tt --samples 0 -j 1

``signoff/stage1.toml`` also runs the extracted stage 1 with its neighbours as schematics
(``benches/stage1_settling.sp``): phases from clock_gen, thresholds from the ladder, and
stage 2 as its load, at the four locked corners. In the whole run of that configuration made
by ``.ci/run`` on a fresh clone of commit 5a422d7 on 2026-12-21 its residue error 40 ns into amplification
was 0.09 mV at tt, 0.13 mV at ss_hot, 0.46 mV at ss_cold and 0.20 mV at ff_cold, against
1.2 mV, over inputs whose residues end near both ends of the range and mid-range. The extracted figures of the whole converter stand in the datasheet.

======================================  =========================================
Check                                   Result
======================================  =========================================
DRC, kit KLayout deck                   no errors
DRC, Magic full rules                   no errors, including tap distance
LVS (Magic and netgen)                  match, 101 transistors, sizes within 1 %
Stage 1 with its neighbours, extracted   0.09 mV to 0.46 mV at 40 ns, met
======================================  =========================================

Density, antenna rules and wire resistance (``parasitics = "c"``) were not checked.
Mismatch was simulated on the extracted stage 1 only through the mismatch rows of the
converter.
