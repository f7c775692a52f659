* Bootstrapped switch check

.include netlist/bootstrap_switch.sp

* drive supply and sampling phase, 95 ns high at 5 MHz
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 10n 0.6n 0.6n 94.4n 200n)
Vclk_n clk_n_source 0 PULSE({vdd} 0 10n 0.6n 0.6n 94.4n 200n)
Rclk clk_source clk 50
Rclk_n clk_n_source clk_n 50
* phase lines of the clock generator
Cclk clk 0 500f
Cclk_n clk_n 0 500f

* step vin through nine levels from 0.3 V to 1.5 V, one a cycle
Vlevel level_source 0 PWL(0 0.3 150n 0.3 151n 0.30 350n 0.30 351n 0.45 550n 0.45
+ 551n 0.60 750n 0.60 751n 0.75 950n 0.75 951n 0.90 1150n 0.90
+ 1151n 1.05 1350n 1.05 1351n 1.20 1550n 1.20 1551n 1.35 1750n 1.35
+ 1751n 1.50)
Rlevel level_source vin_ron 50
* force +20 uA then -20 uA through the closed switch
Iprobe 0 vout_ron PWL(0 0 230n 0 231n 20u 260n 20u 261n -20u 290n -20u
+ 291n 0 430n 0 431n 20u 460n 20u 461n -20u 490n -20u
+ 491n 0 630n 0 631n 20u 660n 20u 661n -20u 690n -20u
+ 691n 0 830n 0 831n 20u 860n 20u 861n -20u 890n -20u
+ 891n 0 1030n 0 1031n 20u 1060n 20u 1061n -20u 1090n -20u
+ 1091n 0 1230n 0 1231n 20u 1260n 20u 1261n -20u 1290n -20u
+ 1291n 0 1430n 0 1431n 20u 1460n 20u 1461n -20u 1490n -20u
+ 1491n 0 1630n 0 1631n 20u 1660n 20u 1661n -20u 1690n -20u
+ 1691n 0 1830n 0 1831n 20u 1860n 20u 1861n -20u 1890n -20u
+ 1891n 0)
Xron vin_ron vout_ron clk clk_n vdd 0 bootstrap_switch
Cron vout_ron 0 400f

* step the column source full scale as cycles 2 and 3 start
Vcolumn column_source 0 PWL(0 0.3 410n 0.3 411n 1.5 610n 1.5 611n 0.3)
Rcolumn column_source vin_track 5k
Chold vin_track 0 2p
Xtrack vin_track vout_track clk clk_n vdd 0 bootstrap_switch
Csample vout_track 0 400f

* hold two switches off while the stage drives vout rail to rail
Vstage stage_source 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
Vheld_low held_low_source 0 0.3
Rheld_low held_low_source vin_low 5k
Cheld_low vin_low 0 2p
Rstage_low stage_source vout_low 1k
Cstage_low vout_low 0 400f
Xlow vin_low vout_low 0 vdd vdd 0 bootstrap_switch
Vheld_high held_high_source 0 1.5
Rheld_high held_high_source vin_high 5k
Cheld_high vin_high 0 2p
Rstage_high stage_source vout_high 1k
Cstage_high vout_high 0 400f
Xhigh vin_high vout_high 0 vdd vdd 0 bootstrap_switch

.tran 20p 2000n

* measure on-resistance at each level
.meas tran up1 avg par('v(vout_ron)-v(vin_ron)') from=250n to=260n
.meas tran down1 avg par('v(vout_ron)-v(vin_ron)') from=280n to=290n
.meas tran ron1 param='(up1-down1)/40u'
.meas tran up2 avg par('v(vout_ron)-v(vin_ron)') from=450n to=460n
.meas tran down2 avg par('v(vout_ron)-v(vin_ron)') from=480n to=490n
.meas tran ron2 param='(up2-down2)/40u'
.meas tran up3 avg par('v(vout_ron)-v(vin_ron)') from=650n to=660n
.meas tran down3 avg par('v(vout_ron)-v(vin_ron)') from=680n to=690n
.meas tran ron3 param='(up3-down3)/40u'
.meas tran up4 avg par('v(vout_ron)-v(vin_ron)') from=850n to=860n
.meas tran down4 avg par('v(vout_ron)-v(vin_ron)') from=880n to=890n
.meas tran ron4 param='(up4-down4)/40u'
.meas tran up5 avg par('v(vout_ron)-v(vin_ron)') from=1050n to=1060n
.meas tran down5 avg par('v(vout_ron)-v(vin_ron)') from=1080n to=1090n
.meas tran ron5 param='(up5-down5)/40u'
.meas tran up6 avg par('v(vout_ron)-v(vin_ron)') from=1250n to=1260n
.meas tran down6 avg par('v(vout_ron)-v(vin_ron)') from=1280n to=1290n
.meas tran ron6 param='(up6-down6)/40u'
.meas tran up7 avg par('v(vout_ron)-v(vin_ron)') from=1450n to=1460n
.meas tran down7 avg par('v(vout_ron)-v(vin_ron)') from=1480n to=1490n
.meas tran ron7 param='(up7-down7)/40u'
.meas tran up8 avg par('v(vout_ron)-v(vin_ron)') from=1650n to=1660n
.meas tran down8 avg par('v(vout_ron)-v(vin_ron)') from=1680n to=1690n
.meas tran ron8 param='(up8-down8)/40u'
.meas tran up9 avg par('v(vout_ron)-v(vin_ron)') from=1850n to=1860n
.meas tran down9 avg par('v(vout_ron)-v(vin_ron)') from=1880n to=1890n
.meas tran ron9 param='(up9-down9)/40u'
.meas tran ron_max_ohm param='max(max(max(ron1,ron2),max(ron3,ron4)),max(max(ron5,ron6),max(ron7,max(ron8,ron9))))'
.meas tran vgs_min_v avg par('v(xron.gate)-v(vin_ron)') from=1850n to=1880n

* measure tracking error at the end of each 95 ns phase
.meas tran track_up_mv find par('(v(vout_track)-1.5)*1e3') at=505n
.meas tran track_down_mv find par('(v(vout_track)-0.3)*1e3') at=705n
.meas tran track_error_mv param='abs(track_up_mv)>abs(track_down_mv) ? track_up_mv : track_down_mv'
.meas tran switch_up_mv find par('(v(vout_track)-v(vin_track))*1e3') at=505n
.meas tran switch_down_mv find par('(v(vout_track)-v(vin_track))*1e3') at=705n
.meas tran switch_error_mv param='abs(switch_up_mv)>abs(switch_down_mv) ? switch_up_mv : switch_down_mv'

* measure gate fall after clk falls, vin at 1.5 V
.meas tran gate_fall trig v(clk) val={vdd/2} fall=1 td=1800n targ v(xron.gate) val={vdd/2} fall=1 td=1800n
.meas tran turnoff_ns param='gate_fall*1e9'

* find the largest gate voltage on any device after the first cycles
.meas tran switch_gs_hi max par('v(xron.gate)-v(vin_ron)') from=400n to=2000n
.meas tran switch_gs_lo min par('v(xron.gate)-v(vin_ron)') from=400n to=2000n
.meas tran switch_gd_hi max par('v(xron.gate)-v(vout_ron)') from=400n to=2000n
.meas tran switch_gd_lo min par('v(xron.gate)-v(vout_ron)') from=400n to=2000n
.meas tran input_gd_hi max par('v(xron.gate)-v(xron.bottom)') from=400n to=2000n
.meas tran input_gd_lo min par('v(xron.gate)-v(xron.bottom)') from=400n to=2000n
.meas tran clamp_gd_hi max par('v(xron.clamp)-v(xron.bottom)') from=400n to=2000n
.meas tran clamp_gd_lo min par('v(xron.clamp)-v(xron.bottom)') from=400n to=2000n
.meas tran charge_gs_hi max par('v(xron.pump_b)-v(vdd)') from=400n to=2000n
.meas tran charge_gs_lo min par('v(xron.pump_b)-v(vdd)') from=400n to=2000n
.meas tran charge_gd_hi max par('v(xron.pump_b)-v(xron.top)') from=400n to=2000n
.meas tran charge_gd_lo min par('v(xron.pump_b)-v(xron.top)') from=400n to=2000n
.meas tran pump_a_gd_hi max par('v(xron.pump_b)-v(xron.pump_a)') from=400n to=2000n
.meas tran pump_a_gd_lo min par('v(xron.pump_b)-v(xron.pump_a)') from=400n to=2000n
.meas tran pump_b_gs_hi max par('v(xron.pump_a)-v(vdd)') from=400n to=2000n
.meas tran pump_b_gs_lo min par('v(xron.pump_a)-v(vdd)') from=400n to=2000n
.meas tran top_gs_hi max par('v(xron.top_gate)-v(xron.top)') from=400n to=2000n
.meas tran top_gs_lo min par('v(xron.top_gate)-v(xron.top)') from=400n to=2000n
.meas tran top_gd_hi max par('v(xron.top_gate)-v(xron.gate)') from=400n to=2000n
.meas tran top_gd_lo min par('v(xron.top_gate)-v(xron.gate)') from=400n to=2000n
.meas tran cascode_gd_hi max par('v(vdd)-v(xron.gate)') from=400n to=2000n
.meas tran cascode_gd_lo min par('v(vdd)-v(xron.gate)') from=400n to=2000n
.meas tran follow_gs_hi max par('v(xron.gate)-v(xron.top_gate)') from=400n to=2000n
.meas tran follow_gs_lo min par('v(xron.gate)-v(xron.top_gate)') from=400n to=2000n
.meas tran start_gd_hi max par('v(clk)-v(xron.top_gate)') from=400n to=2000n
.meas tran start_gd_lo min par('v(clk)-v(xron.top_gate)') from=400n to=2000n
.meas tran start_gs_hi max par('v(clk)-v(xron.bottom)') from=400n to=2000n
.meas tran start_gs_lo min par('v(clk)-v(xron.bottom)') from=400n to=2000n
.meas tran pulldown_gd_hi max par('v(clk_n)-v(xron.pulldown)') from=400n to=2000n
.meas tran pulldown_gd_lo min par('v(clk_n)-v(xron.pulldown)') from=400n to=2000n
.meas tran gate_stress_v param='max(max(max(max(switch_gs_hi,max(-switch_gs_lo,switch_gd_hi)),max(max(-switch_gd_lo,input_gd_hi),max(-input_gd_lo,clamp_gd_hi))),max(max(max(-clamp_gd_lo,charge_gs_hi),max(-charge_gs_lo,charge_gd_hi)),max(max(-charge_gd_lo,pump_a_gd_hi),max(-pump_a_gd_lo,pump_b_gs_hi)))),max(max(max(-pump_b_gs_lo,max(top_gs_hi,-top_gs_lo)),max(max(top_gd_hi,-top_gd_lo),max(cascode_gd_hi,-cascode_gd_lo))),max(max(max(follow_gs_hi,-follow_gs_lo),max(start_gd_hi,-start_gd_lo)),max(max(start_gs_hi,-start_gs_lo),max(pulldown_gd_hi,-pulldown_gd_lo)))))'
.meas tran top_max max v(xron.top) from=400n to=2000n
.meas tran pump_max max v(xron.pump_a) from=400n to=2000n
.meas tran highest_node_v param='max(top_max,pump_max)'
.meas tran cascode_vds_v max par('v(xron.gate)-v(xron.pulldown)') from=400n to=2000n

* find the largest forward bias, n+ below vss or p+ above its well
.meas tran forward_bottom max par('-v(xron.bottom)') from=400n to=2000n
.meas tran forward_gate max par('-v(xron.gate)') from=400n to=2000n
.meas tran forward_top_gate max par('-v(xron.top_gate)') from=400n to=2000n
.meas tran forward_pulldown max par('-v(xron.pulldown)') from=400n to=2000n
.meas tran forward_clamp max par('-v(xron.clamp)') from=400n to=2000n
.meas tran forward_top_well max par('v(xron.gate)-v(xron.top)') from=400n to=2000n
.meas tran forward_release_well max par('v(xron.top_gate)-v(vdd)') from=400n to=2000n
.meas tran forward_clamp_well max par('v(xron.clamp)-v(vdd)') from=400n to=2000n
.meas tran forward_v param='max(max(max(forward_bottom,forward_gate),max(forward_top_gate,forward_pulldown)),max(max(forward_clamp,forward_top_well),max(forward_release_well,forward_clamp_well)))'

* measure how far the held inputs move while vout swings
.meas tran feed_low max par('abs(v(vin_low)-0.3)') from=40n to=2000n
.meas tran feed_high max par('abs(v(vin_high)-1.5)') from=40n to=2000n
.meas tran feedthrough_mv param='max(feed_low,feed_high)*1e3'

.end
