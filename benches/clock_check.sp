* Clock generator check

.include netlist/clock_gen.sp

.param fclk=5e6
.param period={1/fclk}

* drive supply and CLK, 50 % duty, 1 ns edges, 50 Ohm source
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {0.25*period} 1n 1n {0.5*period-1n} {period})
Rclk clk_source clk 50

Xgen clk phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n vdd 0 clock_gen

* load with switch gates of six stages plus wire
Cload_phi1 phi1 0 500f
Cload_phi1_n phi1_n 0 500f
Cload_phi2 phi2 0 500f
Cload_phi2_n phi2_n 0 500f
Cload_phi1e phi1e 0 300f
Cload_phi1e_n phi1e_n 0 300f
Cload_phi2e phi2e 0 300f
Cload_phi2e_n phi2e_n 0 300f

.tran 20p {3.5*period}

* find every vdd/2 crossing in the third cycle
.meas tran phi1_rise when v(phi1)={vdd/2} rise=1 td={2*period}
.meas tran phi1_fall when v(phi1)={vdd/2} fall=1 td={2*period}
.meas tran phi1_n_rise when v(phi1_n)={vdd/2} rise=1 td={2*period}
.meas tran phi1_n_fall when v(phi1_n)={vdd/2} fall=1 td={2*period}
.meas tran phi1e_rise when v(phi1e)={vdd/2} rise=1 td={2*period}
.meas tran phi1e_fall when v(phi1e)={vdd/2} fall=1 td={2*period}
.meas tran phi1e_n_rise when v(phi1e_n)={vdd/2} rise=1 td={2*period}
.meas tran phi1e_n_fall when v(phi1e_n)={vdd/2} fall=1 td={2*period}
.meas tran phi2_rise when v(phi2)={vdd/2} rise=1 td={2*period}
.meas tran phi2_fall when v(phi2)={vdd/2} fall=1 td={2*period}
.meas tran phi2_n_rise when v(phi2_n)={vdd/2} rise=1 td={2*period}
.meas tran phi2_n_fall when v(phi2_n)={vdd/2} fall=1 td={2*period}
.meas tran phi2e_rise when v(phi2e)={vdd/2} rise=1 td={2*period}
.meas tran phi2e_fall when v(phi2e)={vdd/2} fall=1 td={2*period}
.meas tran phi2e_n_rise when v(phi2e_n)={vdd/2} rise=1 td={2*period}
.meas tran phi2e_n_fall when v(phi2e_n)={vdd/2} fall=1 td={2*period}

* measure gaps, early leads and edge order
.meas tran gap_a param='phi2_rise-phi1_fall'
.meas tran gap_b param='phi1_rise-phi2_fall'
.meas tran lead_1 param='phi1_fall-phi1e_fall'
.meas tran lead_2 param='phi2_fall-phi2e_fall'
.meas tran gap_ns param='min(gap_a,gap_b)*1e9'
.meas tran early_min_ns param='min(lead_1,lead_2)*1e9'
.meas tran early_max_ns param='max(lead_1,lead_2)*1e9'
.meas tran early_rise_ns param='min(phi1_rise-phi1e_rise,phi2_rise-phi2e_rise)*1e9'
.meas tran early_clear_ns param='min(phi1e_rise-phi2_fall,phi2e_rise-phi1_fall)*1e9'

* measure skew between each phase and its complement
.meas tran skew_phi1_rise param='abs(phi1_rise-phi1_n_fall)'
.meas tran skew_phi1_fall param='abs(phi1_fall-phi1_n_rise)'
.meas tran skew_phi1e_rise param='abs(phi1e_rise-phi1e_n_fall)'
.meas tran skew_phi1e_fall param='abs(phi1e_fall-phi1e_n_rise)'
.meas tran skew_phi2_rise param='abs(phi2_rise-phi2_n_fall)'
.meas tran skew_phi2_fall param='abs(phi2_fall-phi2_n_rise)'
.meas tran skew_phi2e_rise param='abs(phi2e_rise-phi2e_n_fall)'
.meas tran skew_phi2e_fall param='abs(phi2e_fall-phi2e_n_rise)'
.meas tran skew_ns param='max(max(max(skew_phi1_rise,skew_phi1_fall),max(skew_phi1e_rise,skew_phi1e_fall)),max(max(skew_phi2_rise,skew_phi2_fall),max(skew_phi2e_rise,skew_phi2e_fall)))*1e9'

* find the slowest 10-90 % edge
.meas tran phi1_tr trig v(phi1) val={0.1*vdd} rise=1 td={2*period} targ v(phi1) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi1_tf trig v(phi1) val={0.9*vdd} fall=1 td={2*period} targ v(phi1) val={0.1*vdd} fall=1 td={2*period}
.meas tran phi1_n_tr trig v(phi1_n) val={0.1*vdd} rise=1 td={2*period} targ v(phi1_n) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi1_n_tf trig v(phi1_n) val={0.9*vdd} fall=1 td={2*period} targ v(phi1_n) val={0.1*vdd} fall=1 td={2*period}
.meas tran phi1e_tr trig v(phi1e) val={0.1*vdd} rise=1 td={2*period} targ v(phi1e) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi1e_tf trig v(phi1e) val={0.9*vdd} fall=1 td={2*period} targ v(phi1e) val={0.1*vdd} fall=1 td={2*period}
.meas tran phi1e_n_tr trig v(phi1e_n) val={0.1*vdd} rise=1 td={2*period} targ v(phi1e_n) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi1e_n_tf trig v(phi1e_n) val={0.9*vdd} fall=1 td={2*period} targ v(phi1e_n) val={0.1*vdd} fall=1 td={2*period}
.meas tran phi2_tr trig v(phi2) val={0.1*vdd} rise=1 td={2*period} targ v(phi2) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi2_tf trig v(phi2) val={0.9*vdd} fall=1 td={2*period} targ v(phi2) val={0.1*vdd} fall=1 td={2*period}
.meas tran phi2_n_tr trig v(phi2_n) val={0.1*vdd} rise=1 td={2*period} targ v(phi2_n) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi2_n_tf trig v(phi2_n) val={0.9*vdd} fall=1 td={2*period} targ v(phi2_n) val={0.1*vdd} fall=1 td={2*period}
.meas tran phi2e_tr trig v(phi2e) val={0.1*vdd} rise=1 td={2*period} targ v(phi2e) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi2e_tf trig v(phi2e) val={0.9*vdd} fall=1 td={2*period} targ v(phi2e) val={0.1*vdd} fall=1 td={2*period}
.meas tran phi2e_n_tr trig v(phi2e_n) val={0.1*vdd} rise=1 td={2*period} targ v(phi2e_n) val={0.9*vdd} rise=1 td={2*period}
.meas tran phi2e_n_tf trig v(phi2e_n) val={0.9*vdd} fall=1 td={2*period} targ v(phi2e_n) val={0.1*vdd} fall=1 td={2*period}
.meas tran edge_ns param='max(max(max(max(phi1_tr,phi1_tf),max(phi1_n_tr,phi1_n_tf)),max(max(phi1e_tr,phi1e_tf),max(phi1e_n_tr,phi1e_n_tf))),max(max(max(phi2_tr,phi2_tf),max(phi2_n_tr,phi2_n_tf)),max(max(phi2e_tr,phi2e_tf),max(phi2e_n_tr,phi2e_n_tf))))*1e9'

* average supply power over one cycle
.meas tran vdd_current avg i(Vvdd) from={2*period} to={3*period}
.meas tran power_uw param='-vdd_current*vdd*1e6'

.end
