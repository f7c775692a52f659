* Trip levels of every comparator of the converter

.include netlist/strongarm.sp
.include netlist/ladder.sp

* tight tolerance, as in the comparator deck
.option reltol=1e-4 method=gear klu

* supply
vdd vdd 0 {vdd}

* references through their source impedance
vrefp refp_source 0 1.5
vrefn refn_source 0 0.3
rrefp refp_source vrefp 100
rrefn refn_source vrefn 100
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* sampling phase at 5 MHz, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 3n 1n 1n 99n 200n)
rclk clk_source clk_phase 50

* input network and local clock buffer of the comparator deck
.subckt network source hold clk_phase clk vdd vss
rin source hold 5k
chold hold vss 2p
xbuf1n clk_b clk_phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf1p clk_b clk_phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf2n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends network

* upper comparators of stages 1 to 6, input against t5
vhi1 source_hi1 0 1.05
vtap_hi1 t5 tap_hi1 0
xnhi1 source_hi1 hold_hi1 clk_phase clk_hi1 vdd 0 network
xhi1 hold_hi1 tap_hi1 clk_hi1 above_hi1 below_hi1 vdd 0 strongarm
vhi2 source_hi2 0 1.05
vtap_hi2 t5 tap_hi2 0
xnhi2 source_hi2 hold_hi2 clk_phase clk_hi2 vdd 0 network
xhi2 hold_hi2 tap_hi2 clk_hi2 above_hi2 below_hi2 vdd 0 strongarm
vhi3 source_hi3 0 1.05
vtap_hi3 t5 tap_hi3 0
xnhi3 source_hi3 hold_hi3 clk_phase clk_hi3 vdd 0 network
xhi3 hold_hi3 tap_hi3 clk_hi3 above_hi3 below_hi3 vdd 0 strongarm
vhi4 source_hi4 0 1.05
vtap_hi4 t5 tap_hi4 0
xnhi4 source_hi4 hold_hi4 clk_phase clk_hi4 vdd 0 network
xhi4 hold_hi4 tap_hi4 clk_hi4 above_hi4 below_hi4 vdd 0 strongarm
vhi5 source_hi5 0 1.05
vtap_hi5 t5 tap_hi5 0
xnhi5 source_hi5 hold_hi5 clk_phase clk_hi5 vdd 0 network
xhi5 hold_hi5 tap_hi5 clk_hi5 above_hi5 below_hi5 vdd 0 strongarm
vhi6 source_hi6 0 1.05
vtap_hi6 t5 tap_hi6 0
xnhi6 source_hi6 hold_hi6 clk_phase clk_hi6 vdd 0 network
xhi6 hold_hi6 tap_hi6 clk_hi6 above_hi6 below_hi6 vdd 0 strongarm

* lower comparators of stages 1 to 6, t3 against the input as in the stages, so that their
* outputs swap: outn is high above the trip level
vlo1 source_lo1 0 0.75
vtap_lo1 t3 tap_lo1 0
xnlo1 source_lo1 hold_lo1 clk_phase clk_lo1 vdd 0 network
xlo1 tap_lo1 hold_lo1 clk_lo1 below_lo1 above_lo1 vdd 0 strongarm
vlo2 source_lo2 0 0.75
vtap_lo2 t3 tap_lo2 0
xnlo2 source_lo2 hold_lo2 clk_phase clk_lo2 vdd 0 network
xlo2 tap_lo2 hold_lo2 clk_lo2 below_lo2 above_lo2 vdd 0 strongarm
vlo3 source_lo3 0 0.75
vtap_lo3 t3 tap_lo3 0
xnlo3 source_lo3 hold_lo3 clk_phase clk_lo3 vdd 0 network
xlo3 tap_lo3 hold_lo3 clk_lo3 below_lo3 above_lo3 vdd 0 strongarm
vlo4 source_lo4 0 0.75
vtap_lo4 t3 tap_lo4 0
xnlo4 source_lo4 hold_lo4 clk_phase clk_lo4 vdd 0 network
xlo4 tap_lo4 hold_lo4 clk_lo4 below_lo4 above_lo4 vdd 0 strongarm
vlo5 source_lo5 0 0.75
vtap_lo5 t3 tap_lo5 0
xnlo5 source_lo5 hold_lo5 clk_phase clk_lo5 vdd 0 network
xlo5 tap_lo5 hold_lo5 clk_lo5 below_lo5 above_lo5 vdd 0 strongarm
vlo6 source_lo6 0 0.75
vtap_lo6 t3 tap_lo6 0
xnlo6 source_lo6 hold_lo6 clk_phase clk_lo6 vdd 0 network
xlo6 tap_lo6 hold_lo6 clk_lo6 below_lo6 above_lo6 vdd 0 strongarm

* flash comparators, input against t2, t4 and t6
vf1 source_f1 0 0.6
vtap_f1 t2 tap_f1 0
xnf1 source_f1 hold_f1 clk_phase clk_f1 vdd 0 network
xf1 hold_f1 tap_f1 clk_f1 above_f1 below_f1 vdd 0 strongarm
vf2 source_f2 0 0.9
vtap_f2 t4 tap_f2 0
xnf2 source_f2 hold_f2 clk_phase clk_f2 vdd 0 network
xf2 hold_f2 tap_f2 clk_f2 above_f2 below_f2 vdd 0 strongarm
vf3 source_f3 0 1.2
vtap_f3 t6 tap_f3 0
xnf3 source_f3 hold_f3 clk_phase clk_f3 vdd 0 network
xf3 hold_f3 tap_f3 clk_f3 above_f3 below_f3 vdd 0 strongarm

* output loads
ca_hi1 above_hi1 0 10f
cb_hi1 below_hi1 0 10f
ca_hi2 above_hi2 0 10f
cb_hi2 below_hi2 0 10f
ca_hi3 above_hi3 0 10f
cb_hi3 below_hi3 0 10f
ca_hi4 above_hi4 0 10f
cb_hi4 below_hi4 0 10f
ca_hi5 above_hi5 0 10f
cb_hi5 below_hi5 0 10f
ca_hi6 above_hi6 0 10f
cb_hi6 below_hi6 0 10f
ca_lo1 above_lo1 0 10f
cb_lo1 below_lo1 0 10f
ca_lo2 above_lo2 0 10f
cb_lo2 below_lo2 0 10f
ca_lo3 above_lo3 0 10f
cb_lo3 below_lo3 0 10f
ca_lo4 above_lo4 0 10f
cb_lo4 below_lo4 0 10f
ca_lo5 above_lo5 0 10f
cb_lo5 below_lo5 0 10f
ca_lo6 above_lo6 0 10f
cb_lo6 below_lo6 0 10f
ca_f1 above_f1 0 10f
cb_f1 below_f1 0 10f
ca_f2 above_f2 0 10f
cb_f2 below_f2 0 10f
ca_f3 above_f3 0 10f
cb_f3 below_f3 0 10f

.control
set names = ( hi1 hi2 hi3 hi4 hi5 hi6 lo1 lo2 lo3 lo4 lo5 lo6 f1 f2 f3 )

* bisect every input at once over its tap +- 150 mV, down to 37 uV. The windows are made
* before the first analysis, so that they live in the constant plot across the analyses.
foreach name hi1 hi2 hi3 hi4 hi5 hi6
  let low_$name = 0.9
  let high_$name = 1.2
end
foreach name lo1 lo2 lo3 lo4 lo5 lo6
  let low_$name = 0.6
  let high_$name = 0.9
end
let low_f1 = 0.45
let high_f1 = 0.75
let low_f2 = 0.75
let high_f2 = 1.05
let low_f3 = 1.05
let high_f3 = 1.35
let undecided = 0
let step = 0
while step < 13
  foreach name $names
    let middle = (low_$name + high_$name) / 2
    alter v$name dc = $&middle
  end
  tran 0.01n 8n
  let last = length(time) - 1
  let half = v(vdd)[0] / 2
  foreach name $names
    let middle = (low_$name + high_$name) / 2
    let above = v(above_$name)[last]
    let below = v(below_$name)[last]
    if (above > half) & (below < half)
      let high_$name = middle
    else
      if (below > half) & (above < half)
        let low_$name = middle
      else
        let undecided = undecided + 1
        let low_$name = middle
      end
    end
  end
  let step = step + 1
end

* report each trip level against its tap
foreach name $names
  let middle = (low_$name + high_$name) / 2
  alter v$name dc = $&middle
end
op
foreach name $names
  let offset = 1000 * (v(hold_$name) - v(tap_$name))
  echo "offset_$name = $&offset"
end
echo "undecided = $&undecided"
.endc
.end
