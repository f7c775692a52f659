* Stage 1 output reset, placeholder bench
.include netlist/stage1.sp
.include netlist/bootstrap_switch.sp
.include netlist/ringamp.sp
.include netlist/dac_switch.sp
.include netlist/strongarm.sp

.param vdd=1.8

* supply, references and thresholds
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.5
vvcm vcm 0 0.9
vvrefn vrefn 0 0.3
vthhi th_hi 0 1.05
vthlo th_lo 0 0.75
vvin vin 0 0.9

* phases held in sampling: ps and pse high, pa low
vps ps 0 {vdd}
vpsn ps_n 0 0
vpse pse 0 {vdd}
vpsen pse_n 0 0
vpa pa 0 0
vpan pa_n 0 {vdd}

xs1 vin out vrefp vcm vrefn th_hi th_lo ps ps_n pse pse_n pa pa_n hi lo vdd 0 stage1

.tran 1n 200n
.meas tran out_reset_v find v(out) at=200n
.end
