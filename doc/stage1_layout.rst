Stage 1 layout
==============

The first pipeline stage is drawn by ``layout/stage1.py``, a klayout.db script
of placements and wires. ``make layout`` runs it from the project root and
writes ``build/layout/stage1.gds`` with the top cell ``stage1``. Each block of
the schematic is a cell of its own in that file (``bootstrap_switch``,
``mdac_array``, ``ringamp``, ``switches``, ``dac_switch``, ``clock_inverters``
and ``strongarm``, placed twice), so you can open or check a block alone.
``make layout-plot`` redraws the picture below.

.. image:: plots/stage1_layout.png
   :alt: Stage 1 layout

The cell is 128.8 um by 69.5 um and holds 101 transistors, two poly resistors
and 31 MIM units, 16 of them dummies.

Floorplan
---------

The blocks sit in two tiers with a bus below them.

* The upper tier holds, from left to right, the bootstrapped switch with its
  boost and pump capacitors above it, the Cs and Cf array, and the ring
  amplifier with C_AZ on its left.
* The lower tier holds the DAC reference selection, the comparator for ``hi``
  (mirrored), the comparator clock inverters, the comparator for ``lo`` and the
  MDAC switches (mirrored, so that ``sum`` enters from the left).
* The bus is a set of horizontal met2 lines under the lower tier, one for each
  phase, port and shared net. Every block port leaves its block on a met2 track
  and drops to its bus line on a met3 riser in the gap beside the block.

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

Capacitor array
---------------

Cs and Cf are four units each of ``sky130_fd_pr__cap_mim_m3_1``, 4.85 um
square, on a pitch of 7.0 um across and 6.45 um up. The top plates (capm,
reached through via3 from met4) are all on ``sum``. The bottom plates follow a
common-centroid pattern, so both capacitors have their centroid at the middle
of the block:

.. code-block:: text

   D  D  D  D  D  D
   D  f  s  s  f  D
   D  s  f  f  s  D
   D  D  D  D  D  D

   s: Cs, plate on bs     f: Cf, plate on bf     D: dummy, both plates on vss

The dummy ring has its met3 plates merged into one piece and each dummy's top
tied to it through via3 in the gap between units, so LVS drops the dummies as
shorted devices. The lower row of real units has its plate tab on the right
and the upper row on the left. Each tab drops in met2 to the ``bs`` and ``bf``
buses under the array. The top plates are joined in met4 and leave on the
right, between the two rows.

Any met3 that is not part of a plate must stay 1.34 um from every capm, and
bottom plates of different nets need capm edges 1.54 um apart. The pitch above
and the positions of the ``bs`` and ``bf`` risers beside the array follow from
these two rules. C_AZ (four units, tops on ``g`` and one merged plate on
``sum``) and the capacitors of the bootstrapped switch are drawn the same way.

Separation
----------

``sum`` is kept short and on the upper metals. It runs in met4 from the array
to a via3 on the C_AZ plate, and from that plate in met3 straight down to the
MDAC switches. ``g`` runs from the C_AZ tops in met4 to a via stack just beside
C_AZ and then along one short track to the inverter gates and the auto-zero
switch. Neither net goes near the bus. The phase lines (``ps``, ``ps_n``,
``pse``, ``pse_n``, ``pa``, ``pa_n``) reach the ring amplifier from the bus on
its right side, more than 20 um from C_AZ, and the bootstrapped switch on its
left. In the ring amplifier channel the nearest phase track to ``g`` is
``en_n``, two tracks (1 um) away. ``ckc`` stays in the lower tier between the
clock inverters and the comparators.

The extraction gives these wiring capacitances, which replace the estimated
loads that the schematic carried before the layout:

=======  ============  ===========  =========
Net      Total (fF)    To vss (fF)  Estimate
=======  ============  ===========  =========
sum      47.8          10.8         9 fF
g        17.6          2.6          3 fF
bs       72.6          22.6         8 fF
bf       48.9          16.5         8 fF
out      20.1          5.7          15 fF
ckc      23.1          7.3          5 fF
v1       11.2          2.4          2 fF
vcp      7.7           3.6          2.5 fF
=======  ============  ===========  =========

Of the total on ``sum``, 11.3 fF and 11.5 fF are from the top-plate straps to
the ``bs`` and ``bf`` plates, which add to Cs and Cf nearly equally, and 10.9
fF is from C_AZ's tops to its plate. The long runs of ``bs``, ``bf`` and
``ckc`` through the bus are the largest loads that the estimates missed.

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

``sum`` (met3), ``g`` (met3), ``bs`` and ``bf`` (met2) are labelled too, so that
a bench can probe them on the extracted netlist.

Verification
------------

The schematic is ``netlist/stage1.sp`` with the subcircuits in
``netlist/bootstrap_switch.sp``, ``netlist/ringamp.sp``,
``netlist/dac_switch.sp`` and ``netlist/strongarm.sp``. The estimated wire
loads were taken out of the stage and the bootstrapped switch, because an
ideal capacitor cannot be drawn. ``signoff/stage1.toml`` lists the four
subcircuits as cells without a layout, so LVS finds them through ``stage1``.

You can check the layout with:

.. code-block:: text

   make layout
   signoff run signoff/stage1.toml --only drc,lvs -j 2
   signoff extract signoff/stage1.toml stage1

The last command writes ``build/extracted/stage1.spice``, the netlist with
wiring capacitance that the benches simulate.

======================================  =========================================
Check                                   Result
======================================  =========================================
DRC, kit KLayout deck                   no errors
DRC, Magic full rules                   no errors, including tap distance
LVS (Magic and netgen)                  match, 101 transistors, sizes within 1 %
Whole run ``signoff run``               pass (drc, lvs, pex, spec, lock)
======================================  =========================================

Each block was also checked alone for DRC and LVS with a configuration of its
own, and each passes.

The only bench, ``benches/stage1_reset.sp``, is a placeholder. It holds the
sampling phase and reads the output reset level (0.9 V at every corner). The
extracted settling row of the stage is still to be written, and until it is,
nothing here says whether the new wire loads cost settling. Density, antenna
rules, mismatch and wire resistance (``parasitics = "c"``) were not checked.
