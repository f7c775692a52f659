Bootstrapped input switch
=========================

``bootstrap_switch`` samples the column hold node onto the stage-1 sampling
capacitors. It is an NMOS switch whose gate is lifted to about vin + 0.9 vdd
by a charged MIM capacitor, so its gate drive and on-resistance barely move
across the 0.3 V to 1.5 V input range. It is on while clk (phi1) is high, and
clk_n (phi1_n) is its complement. The circuit follows the bootstrapped switch in
Abo and Gray, "A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital
Converter" (IEEE Journal of Solid-State Circuits, 1999).

Design
------

While clk is low, the capacitor is charged to vdd. The clamp device holds the
bottom plate at vss, and the charger (an NMOS whose gate is pumped to about
vdd + 1.3 V by a small cross-coupled pump) pulls the top plate to vdd. The
switch gate is held at vss through the cascode and the pulldown, and
``top_gate`` sits at vdd, so the PMOS between the top plate and the gate is off.

When clk rises, the start device pulls ``top_gate`` down to the bottom plate,
the PMOS connects the top plate to the gate, and the gate rises. The input
device then connects the bottom plate to vin, which lifts the top plate and
the gate to vin plus the stored voltage. From then on the follow device keeps
``top_gate`` at the bottom plate, so the PMOS stays on with about vdd across
its gate.

When clk falls, the pulldown discharges the gate through the cascode, the
release device returns ``top_gate`` to vdd, and the clamp pulls the bottom
plate back to vss. The gate falls below vdd/2 within 0.21 ns of clk at every
corner.

Two details differ from the textbook circuit:

* The clamp is driven through a slow inverter from clk rather than from clk_n,
  so it lets go about 0.2 ns after clk rises. The plate then stays at vss while
  the gate draws its first charge from the capacitor. With the clamp on clk_n,
  the bottom plate dipped to -0.33 V at ss_cold and forward-biased the n+
  junctions on it.
* The top plate is charged by an NMOS with a pumped gate instead of a PMOS.
  A PMOS charger needs its n-well on the top plate, and the top plate sags below
  vdd for a moment at turn-on. In a plain ss_cold run with that charger, its
  vdd-side p+ junction was forward-biased by 0.4 V to 0.5 V. The only PMOS left at
  boosted potential is the top-plate PMOS, whose n-well is tied to the top
  plate, the highest node of the cell while the switch is on.

Schematic
---------

.. code-block:: text

                 vdd                                  vdd
                  |                                    |
      pump_b --| charge                     clk --o| release
                  |                                    |
                 top ------+                        top_gate --+-- follow --- bottom
                  |        |                                   +-- start ---- bottom
                -----      |
         Cboost -----   top_gate --o| top (PMOS, n-well on top)
                  |        |
               bottom     gate --+-- gate of switch:  vin ----||---- vout
                  |              +-- gate of input:   vin ----||---- bottom
      clamp --| clamp            +-- gate of follow
                  |              |
                 vss      vdd --| cascode
                                 |
                       clk_n --| pulldown
                                 |
                                vss

   clamp is clk inverted by a slow inverter (NMOS L = 0.8 um).
   pump_a and pump_b are a cross-coupled NMOS pair to vdd, each
   driven through 27 fF from clk and clk_n.

=========== =========== ========== =========== ==========
Device      Drain       Gate       Source      Body
=========== =========== ========== =========== ==========
switch      vout        gate       vin         vss
input       bottom      gate       vin         vss
clamp       bottom      clamp      vss         vss
charge      top         pump_b     vdd         vss
pump_a      pump_a      pump_b     vdd         vss
pump_b      pump_b      pump_a     vdd         vss
top (PMOS)  gate        top_gate   top         top
follow      top_gate    gate       bottom      vss
start       top_gate    clk        bottom      vss
release     top_gate    clk        vdd         vdd
cascode     gate        vdd        pulldown    vss
pulldown    pulldown    clk_n      vss         vss
=========== =========== ========== =========== ==========

Ports
-----

===== ========= ============================================================
Port  Direction Use
===== ========= ============================================================
vin   in        column hold node, 5 kOhm source into 2 pF
vout  out       stage-1 sampling capacitors, about 400 fF with wiring
clk   in        phi1, on while high
clk_n in        phi1_n
vdd   supply    1.7 V to 1.9 V
vss   supply    ground, and the body of every NMOS
===== ========= ============================================================

Sizes
-----

=========================== ======================== =======================================================
Device                      Size (um)                Reason
=========================== ======================== =======================================================
switch (NMOS)               5 / 0.15                 286 Ohm worst, at vin 1.5 V and ss_hot, against 500 Ohm
Cboost (cap_mim_m3_1)       10 x 10, about 206 fF    gate drive of 0.88 to 0.9 vdd with vin at 1.5 V
input (NMOS)                2 / 0.15                 bottom plate reaches vin within 0.5 ns
clamp (NMOS)                2 / 0.15                 discharges the bottom plate during the gap
clamp inverter              N 0.42 / 0.8, P 1 / 0.15 slow release, stiff against clk kickback
charge (NMOS)               2 / 0.15                 top plate within 10 mV of vdd 1.1 ns after clk falls
pump pair (NMOS), pump caps 1 / 0.15, 3.5 x 3.5      charger gate at about vdd + 1.3 V
top (PMOS)                  4 / 0.15                 gate rises within 0.5 ns
follow, start, release      1 / 0.15                 light load on the boosted gate
cascode, pulldown (NMOS)    2 / 0.15                 gate below vdd/2 in 0.21 ns at ss_hot
=========================== ======================== =======================================================

Sizes are width / length, and the times are at ss_cold unless a corner is
named. The bottom plate carries an estimated 5 fF to vss, because the MIM model
has no bottom-plate parasitic. The other internal nets are short and carry no
wire load. The vout wiring is part of the 400 fF load in the testbench.

Results
-------

All figures come from the schematic, with the testbench
``benches/bootstrap_check.sp``, in which clk and clk_n come through 50 Ohm with
0.6 ns edges, 500 fF of phase-line load and a 95 ns high time. The testbench
holds four copies of the switch:

* ``Xron`` steps vin through nine levels from 0.3 V to 1.5 V from a 50 Ohm
  source. In each tracking phase it forces +20 uA and then -20 uA into vout,
  and the on-resistance is the change in voltage across the switch over 40 uA.
* ``Xtrack`` samples a 5 kOhm source into 2 pF onto 400 fF. The source steps
  full scale (0.3 V to 1.5 V, then back) as a tracking phase starts, and vout
  is read as clk starts to fall, 95 ns later.
* ``Xlow`` and ``Xhigh`` are held off with vin at 0.3 V and 1.5 V behind
  5 kOhm and 2 pF, while vout is driven rail to rail through 1 kOhm.

You can repeat each corner from the project root with

.. code-block:: text

   signoff sim signoff/thrush_ring.toml bootstrap_check --corner CORNER -j 1 --out build/run/clk/bootstrap_check.CORNER

================= ========== ========= ========= ========= ========= =================================================
Figure            Limit      tt        ss_hot    ss_cold   ff_cold   Meaning
================= ========== ========= ========= ========= ========= =================================================
ron_max_ohm       < 500      204       286       233       135       worst on-resistance over the nine levels
vgs_min_v                    1.59      1.52      1.53      1.65      gate drive with vin at 1.5 V
track_error_mv               -0.50     -0.51     -0.50     -0.50     sampled vout less the final source value
switch_error_mv              -0.003    -0.005    -0.004    -0.002    sampled vout less vin at the switch
turnoff_ns                   0.17      0.21      0.20      0.14      clk at vdd/2 to gate at vdd/2, vin at 1.5 V
feedthrough_mv               0.0017    0.0041    0.0013    0.0012    largest move of a held vin while off
gate_stress_v     about vdd  1.83      1.74      1.75      1.92      largest gate-source or gate-drain voltage
cascode_vds_v                2.18      2.22      2.26      2.10      drain-source voltage of the cascode
highest_node_v               3.42      3.23      3.24      3.59      highest node (pump_a)
forward_v                    0.10      0.11      0.13      0.08      largest forward bias of any junction
================= ========== ========= ========= ========= ========= =================================================

The tracking error is set by the 5 kOhm source and the 2.4 pF it drives
(a time constant of 12 ns, so 95 ns leaves about 0.44 mV of a 1.2 V step). The
switch itself adds a few microvolts. The stress figures and forward_v are taken
over the last eight cycles of ``Xron``, edges included.

Stress and junctions
--------------------

In steady state no device sees more than vdd from gate to source or gate to
drain, apart from about 50 mV during edges (gate_stress_v). The following are
the exceptions you should know about:

* The cascode has up to 2.26 V from drain to source (ss_cold) while the gate is
  boosted. Its gate-drain voltage stays under vdd.
* The switch, input and follow devices have their bodies at vss and their gates
  at up to vin + 0.9 vdd (3.15 V at ff_cold). Their channels are inverted then,
  so the oxide sees about vdd, but the gate-to-body voltage exceeds vdd.
* The pump nodes reach 3.59 V at ff_cold. The pump devices and the charger then
  have up to vdd from gate to source, and more than vdd from gate to body.
* The n+ junctions on the top plate, gate and pump nodes are reverse-biased by
  up to 3.6 V to the substrate.

No p+ junction rises above its n-well by more than 43 mV, and no n+ node falls
below vss by more than 0.13 V (ss_cold, the bottom plate at turn-on), so no
junction conducts.

Limits of this check
--------------------

* vout is driven in the off test through 1 kOhm, not by the stage itself.
* No mismatch run was made. Charge injection into vout is not measured,
  because the stage samples on the bottom plate (phi1e opens first).
* A start-up run from 0 V with a 1 us supply ramp was made only as a plain
  ngspice deck at ss_cold. The on-resistance was back to its normal value in
  the first level after the ramp.
