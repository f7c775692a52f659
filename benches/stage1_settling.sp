* First-stage settling with its neighbours
* The stage 1 configuration lists stage 1 alone, so its neighbours come in here as schematics:
* phases from clock_gen, thresholds from the ladder, and stage 2 as its load.
.include netlist/clock_gen.sp
.include netlist/ladder.sp
.include netlist/ringamp.sp
.include netlist/dac_switch.sp
.include netlist/strongarm.sp
.include netlist/stage2.sp

.include benches/settling.inc
.end
