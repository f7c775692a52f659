* Converter, decision pin loads and correction logic, shared by the converter benches
.include netlist/adc_core.sp
.include netlist/stage1.sp
.include netlist/stage2.sp
.include netlist/stage3.sp

* converter
xadc vin clk vrefp vcm vrefn hi1 hi2 hi3 hi4 hi5 hi6 lo1 lo2 lo3 lo4 lo5 lo6 f1 f2 f3 vdd 0 adc_core

* logic pin loads on the decisions
cphi1 hi1 0 2f
cphi2 hi2 0 2f
cphi3 hi3 0 2f
cphi4 hi4 0 2f
cphi5 hi5 0 2f
cphi6 hi6 0 2f
cplo1 lo1 0 2f
cplo2 lo2 0 2f
cplo3 lo3 0 2f
cplo4 lo4 0 2f
cplo5 lo5 0 2f
cplo6 lo6 0 2f
cpf1 f1 0 2f
cpf2 f2 0 2f
cpf3 f3 0 2f

* correction logic in Icarus
abridge [clk rst_n hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 f1 f2 f3]
+ [dclk drst dhi1 dlo1 dhi2 dlo2 dhi3 dlo3 dhi4 dlo4 dhi5 dlo5 dhi6 dlo6 df1 df2 df3] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alogic [dclk drst dhi1 dlo1 dhi2 dlo2 dhi3 dlo3 dhi4 dlo4 dhi5 dlo5 dhi6 dlo6 df1 df2 df3]
+ [dvalid dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] correction
.model correction d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/correction_cosim.vvp"]
aout [dvalid dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [valid dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rvalid valid 0 1meg
rdout7 dout7 0 1meg
rdout6 dout6 0 1meg
rdout5 dout5 0 1meg
rdout4 dout4 0 1meg
rdout3 dout3 0 1meg
rdout2 dout2 0 1meg
rdout1 dout1 0 1meg
rdout0 dout0 0 1meg
