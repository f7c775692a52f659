* First-stage settling, 40 ns into amplification
.include netlist/stage1.sp
.include netlist/stage2.sp

.include benches/settling.inc
.end
