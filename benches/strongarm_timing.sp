* StrongARM decision time, kickback and hold

.include netlist/strongarm.sp
.include netlist/ladder.sp

* comparator with its local clock buffer, input resistors and output loads
.subckt fixture inp_source inn_source phase clk outp outn vdd vss
Rinp inp_source inp 100
Rinn inn_source inn 100

* local clock buffer, about 0.2 ns edges at tt
XMbuf1n phase_b phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf1p phase_b phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf2n clk phase_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuf2p clk phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xcomparator inp inn clk outp outn vdd vss strongarm
Cload_p outp vss 10f
Cload_n outn vss 10f
.ends fixture

* supply
Vdd vdd 0 {vdd}

* references through their source impedance
Vrefp refp_source 0 1.5
Vrefn refn_source 0 0.3
Rrefp refp_source vrefp 100
Rrefn refn_source vrefn 100
Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* sampling phase at 5 MHz, 1 ns edges
Vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
Rclk clk_source phase 50

* 1 mV above each threshold, outp must win
Vp600 p600 0 0.6005
Vn600 n600 0 0.5995
Xd600 p600 n600 phase clk_d600 outp_d600 outn_d600 vdd 0 fixture
Vp750 p750 0 0.7505
Vn750 n750 0 0.7495
Xd750 p750 n750 phase clk_d750 outp_d750 outn_d750 vdd 0 fixture
Vp900 p900 0 0.9005
Vn900 n900 0 0.8995
Xd900 p900 n900 phase clk_d900 outp_d900 outn_d900 vdd 0 fixture
Vp1050 p1050 0 1.0505
Vn1050 n1050 0 1.0495
Vdd1050 vdd1050 0 {vdd}
Xd1050 p1050 n1050 phase clk_d1050 outp_d1050 outn_d1050 vdd1050 0 fixture
Vp1200 p1200 0 1.2005
Vn1200 n1200 0 1.1995
Xd1200 p1200 n1200 phase clk_d1200 outp_d1200 outn_d1200 vdd 0 fixture

* hold: the residue swings 400 mV against the decision 3 ns after it
Vhold1 hold1_source 0 pwl(0 1.06 13.5n 1.06 14.5n 0.66)
Rhold1 hold1_source hold1 5k
Chold1 hold1 0 200f
Vref1 ref1 0 1.05
Xh1 hold1 ref1 phase clk_h1 outp_h1 outn_h1 vdd 0 fixture
Vhold2 hold2_source 0 pwl(0 1.04 13.5n 1.04 14.5n 1.44)
Rhold2 hold2_source hold2 5k
Chold2 hold2 0 200f
Xh2 hold2 ref1 phase clk_h2 outp_h2 outn_h2 vdd 0 fixture
Vhold3 hold3_source 0 pwl(0 0.76 13.5n 0.76 14.5n 0.36)
Rhold3 hold3_source hold3 5k
Chold3 hold3 0 200f
Vref3 ref3 0 0.75
Xh3 hold3 ref3 phase clk_h3 outp_h3 outn_h3 vdd 0 fixture
Vhold4 hold4_source 0 pwl(0 0.74 13.5n 0.74 14.5n 1.14)
Rhold4 hold4_source hold4 5k
Chold4 hold4 0 200f
Xh4 hold4 ref3 phase clk_h4 outp_h4 outn_h4 vdd 0 fixture

* three comparators on t5 and three on t3 fire together, inputs spread over the range
Vlow5 low5 0 0.3
Vhigh5 high5 0 1.5
Vlow3 low3 0 0.3
Vhigh3 high3 0 1.5
Vnear5 near5 0 1.052
Vnear3 near3 0 0.752
Xt5a low5 t5 phase clk_t5a outp_t5a outn_t5a vdd 0 fixture
Xt5b near5 t5 phase clk_t5b outp_t5b outn_t5b vdd 0 fixture
Xt5c high5 t5 phase clk_t5c outp_t5c outn_t5c vdd 0 fixture
Xt3a low3 t3 phase clk_t3a outp_t3a outn_t3a vdd 0 fixture
Xt3b near3 t3 phase clk_t3b outp_t3b outn_t3b vdd 0 fixture
Xt3c high3 t3 phase clk_t3c outp_t3c outn_t3c vdd 0 fixture

* one flash comparator on each of t2, t4 and t6
Vnear2 near2 0 0.602
Vnear4 near4 0 0.902
Vnear6 near6 0 1.202
Xt2 near2 t2 phase clk_t2 outp_t2 outn_t2 vdd 0 fixture
Xt4 near4 t4 phase clk_t4 outp_t4 outn_t4 vdd 0 fixture
Xt6 near6 t6 phase clk_t6 outp_t6 outn_t6 vdd 0 fixture

.control
set num_threads=1
save v(vdd) v(phase) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn)
save v(clk_d600) v(clk_d750) v(clk_d900) v(clk_d1050) v(clk_d1200)
save v(outp_d600) v(outp_d750) v(outp_d900) v(outp_d1050) v(outp_d1200)
save v(outp_h1) v(outn_h1) v(outp_h2) v(outn_h2) v(outp_h3) v(outn_h3) v(outp_h4) v(outn_h4)
save vp600#branch vn600#branch vp750#branch vn750#branch vp900#branch vn900#branch
save vp1050#branch vn1050#branch vp1200#branch vn1200#branch
save vlow5#branch vhigh5#branch vlow3#branch vhigh3#branch vdd1050#branch
tran 0.005n 160n 0 0.02n

* resample on a 5 ps grid so that times become indices
linearize
* 10 ns to 14 ns is samples 2000 to 2800
let grid = 5e-12
let span = 801
set edge = 2000
set window = 2800
let half = v(vdd)[0] / 2

* decision time from clk to outp, worst of the five thresholds
let decision_ns = 0
let undecided = 0
foreach threshold 600 750 900 1050 1200
  let clk_high = mean(v(clk_d$threshold)[$edge,$window] gt half) * span
  let out_high = mean(v(outp_d$threshold)[$edge,$window] gt half) * span
  if (v(outp_d$threshold)[$edge] > half) | (v(outp_d$threshold)[$window] < half)
    let undecided = undecided + 1
  end
  let delay = (clk_high - out_high) * grid * 1e9
  echo "decision at $threshold mV: $&delay ns"
  if delay > decision_ns
    let decision_ns = delay
  end
end
if undecided = 0
  echo "decision_ns = $&decision_ns"
else
  echo "$&undecided comparators had not decided by 14 ns, no decision time reported"
end

* kickback: charge drawn from each input source, net after 10 ns and largest excursion
* Inputs 1 mV apart first, then signals at 0.3 V and 1.5 V against a tap.
let kick_net = 0
let kick_peak = 0
let kick_far_peak = 0
foreach source vp600 vn600 vp750 vn750 vp900 vn900 vp1050 vn1050 vp1200 vn1200
  let charge = integ(-i($source))
  let net = abs(charge[4000] - charge[$edge])
  let peak = vecmax(abs(charge[$edge,$window] - charge[$edge]))
  if net > kick_net
    let kick_net = net
  end
  if peak > kick_peak
    let kick_peak = peak
  end
end
foreach source vlow5 vhigh5 vlow3 vhigh3
  let charge = integ(-i($source))
  let net = abs(charge[4000] - charge[$edge])
  let peak = vecmax(abs(charge[$edge,$window] - charge[$edge]))
  if net > kick_net
    let kick_net = net
  end
  if peak > kick_far_peak
    let kick_far_peak = peak
  end
end
let kickback_net_fc = kick_net * 1e15
let kickback_peak_fc = kick_peak * 1e15
let kickback_far_peak_fc = kick_far_peak * 1e15
echo "kickback_net_fc = $&kickback_net_fc"
echo "kickback_peak_fc = $&kickback_peak_fc"
echo "kickback_far_peak_fc = $&kickback_far_peak_fc"

* hold: the winner stays high and the loser low until clk falls, both low in reset
let hold_failures = 0
* 13 ns to 109 ns after the decision, 115 ns to 160 ns in reset
set settled = 2600
set clk_fall = 21800
set in_reset = 23000
foreach k 1 3
  if (vecmin(v(outp_h$k)[$settled,$clk_fall]) < half) | (vecmax(v(outn_h$k)[$settled,$clk_fall]) > half) | (vecmax(v(outp_h$k)[$in_reset,32000]) > half)
    let hold_failures = hold_failures + 1
  end
end
foreach k 2 4
  if (vecmin(v(outn_h$k)[$settled,$clk_fall]) < half) | (vecmax(v(outp_h$k)[$settled,$clk_fall]) > half) | (vecmax(v(outn_h$k)[$in_reset,32000]) > half)
    let hold_failures = hold_failures + 1
  end
end
echo "hold_failures = $&hold_failures"

* tap movement while the comparators decide
let tap_error = 0
foreach tap t2 t3 t4 t5 t6
  let error = vecmax(abs(v($tap)[$edge,$window] - v($tap)[$edge]))
  if error > tap_error
    let tap_error = error
  end
end
let tap_error_mv = tap_error * 1000
echo "tap_error_mv = $&tap_error_mv"

* reference drop and ladder current before the edge
let drop_p = 1.5 - v(vrefp)[$edge]
let drop_n = v(vrefn)[$edge] - 0.3
let ref_drop_mv = 1000 * drop_p
if drop_n > drop_p
  let ref_drop_mv = 1000 * drop_n
end
let ladder_ua = 1e4 * drop_p
echo "ref_drop_mv = $&ref_drop_mv"
echo "ladder_ua = $&ladder_ua"

* power of one comparator and its buffer: one decision and one reset, repeated at 5 MHz
let supply_charge = integ(-i(vdd1050))
let power_uw = 1e6 * v(vdd)[0] * (supply_charge[32000] - supply_charge[1000]) * 5e6
echo "power_uw = $&power_uw"
.endc

.end
