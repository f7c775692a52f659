* Comparator offset at the stage-1 upper threshold

.include netlist/strongarm.sp
.include netlist/ladder.sp

* tight tolerance: with 0.1 ns steps the latch resolved the wrong way in some samples
.option reltol=1e-4 method=gear

.param vsignal=1.05

* supply
Vdd vdd 0 {vdd}

* references through their source impedance
Vrefp refp_source 0 1.5
Vrefn refn_source 0 0.3
Rrefp refp_source vrefp 100
Rrefn refn_source vrefn 100
Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* converter input path
Vin in_source 0 {vsignal}
Rin in_source hold 5k
Chold hold 0 2p

* sampling phase at 5 MHz, 1 ns edges
Vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
Rclk clk_source clk_phase 50

* local clock buffer
XMbuf1n clk_b clk_phase 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf1p clk_b clk_phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuf2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator and its loads
Xdut hold t5 clk outp outn vdd 0 strongarm
Cload_p outp 0 10f
Cload_n outn 0 10f

.control
set num_threads=1

* bisect on the input source over 1.05 V +- 150 mV, down to 37 uV
let low = 0.9
let high = 1.2
let step = 0
let undecided = 0
while step < 13
  let middle = (low + high) / 2
  alterparam vsignal = $&middle
  reset
  tran 0.01n 15n
  let last = length(time) - 1
  let half = v(vdd)[0] / 2
  let out_p = v(outp)[last]
  let out_n = v(outn)[last]
  if (out_p > half) & (out_n < half)
    let high = middle
  else
    if (out_n > half) & (out_p < half)
      let low = middle
    else
      let undecided = undecided + 1
      let low = middle
    end
  end
  let step = step + 1
end

* report the pin voltage difference at the trip
let middle = (low + high) / 2
alterparam vsignal = $&middle
reset
op
let offset = 1000 * (v(hold) - v(t5))
if undecided = 0
  echo "offset_mv = $&offset"
else
  echo "comparator undecided in $&undecided steps, no offset reported"
end
.endc

.end
