* Ring amplifier stability and dead zone
.include netlist/stage1.sp
.include netlist/stage2.sp
.include netlist/stage3.sp

.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} tstop={5.75*tclk}

* supply, references through 100 Ohm
vvdd vdd 0 {vdd}
vvrefp refp_src 0 1.5
vvcm cm_src 0 0.9
vvrefn refn_src 0 0.3
rrefp refp_src vrefp 100
rcm cm_src vcm 100
rrefn refn_src vrefn 100

* clock, 1 ns edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
xclk clk phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n vdd 0 clock_gen
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* inputs near both ends of the range, where every stage leaves a large residue step
vlevel level 0 pwl(0 1.45 {3.25*tclk} 1.45 {3.25*tclk+1n} 0.35)
rsrc level vin 5k
chold vin 0 2p

* stages 1, 2 and 3 each loaded by the next, and the stage-6 build driving the flash
xs1 vin r1 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi1 lo1 vdd 0 stage1
xs2 r1 r2 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi2 lo2 vdd 0 stage2
xs3 r2 r3 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi3 lo3 vdd 0 stage3 wo=1
xs6 r3 r6 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi6 lo6 vdd 0 stage3 wo=0.84
cphi1 hi1 0 2f
cplo1 lo1 0 2f
cphi2 hi2 0 2f
cplo2 lo2 0 2f
cphi3 hi3 0 2f
cplo3 lo3 0 2f
cphi6 hi6 0 2f
cplo6 lo6 0 2f

* flash clocked as in the core
xfk1n fk1 phi1e_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfk1p fk1 phi1e_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfk2n fck fk1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfk2p fck fk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1 r6 t2 fck f1 f1_n vdd 0 strongarm
xf2 r6 t4 fck f2 f2_n vdd 0 strongarm
xf3 r6 t6 fck f3 f3_n vdd 0 strongarm
cpf1 f1 0 2f
cpf2 f2 0 2f
cpf3 f3 0 2f

* dead zone: each amplifier auto-zeroes at VCM, then its summing node ramps slowly
* through VCM while the output is held at mid-supply
* the ramp is 10 uV/ns, and the internal nodes follow within a few ns
vaz az 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vazn az_n 0 pwl(0 0 100n 0 101n {vdd})
vsweep sweep 0 pwl(0 0.9 100n 0.9 200n 0.894 1400n 0.906)
xdz1 sweep dzo1 az az_n az_n az vdd 0 ringamp wi=4 wo=4
xdz2 sweep dzo2 az az_n az_n az vdd 0 ringamp wi=2 wo=2
xdz6 sweep dzo6 az az_n az_n az vdd 0 ringamp wi=2 wo=0.84
vdzo1 dzo1 0 0.9
vdzo2 dzo2 0 0.9
vdzo6 dzo6 0 0.9


.csparam tstop={tstop}

.control
save v(r1) v(r2) v(r6) v(phi1e) v(phi2e) v(vdd) v(xs2.ckc) v(xs3.ckc) v(fck) i(vdzo1) i(vdzo2) i(vdzo6)
* the analysis runs here, so that batch mode does not run it a second time
tran 0.1n $&tstop
let half = v(vdd)[0] / 2

* ringing over the last 20 ns before the next stage samples, in every conversion
* stage 1 amplifies on phi2 and stage 2 samples it as phi2e falls
* stages 2 and 6 amplify on phi1, and stage 3 and the flash sample them as phi1e falls
let ringing = 0
let k = 2
while k <= 5
  meas tran tend1 when v(phi2e)=$&half fall=$&k
  let tbeg1 = tend1 - 20e-9
  meas tran ring1 pp v(r1) from=$&tbeg1 to=$&tend1
  meas tran tend2 when v(phi1e)=$&half fall=$&k
  let tbeg2 = tend2 - 20e-9
  meas tran ring2 pp v(r2) from=$&tbeg2 to=$&tend2
  meas tran ring6 pp v(r6) from=$&tbeg2 to=$&tend2
  echo "window $&k: stage 1 $&ring1 V, stage 2 $&ring2 V, stage 6 $&ring6 V"
  if ring1 > ringing
    let ringing = ring1
  end
  if ring2 > ringing
    let ringing = ring2
  end
  if ring6 > ringing
    let ringing = ring6
  end
  let k = k + 1
end
let ringing = 1000 * ringing
echo "ringing_mv = $&ringing"

* comparator input drift: how far each residue moves in the 1 ns after the comparators that
* read it are clocked (stage 2 reads r1, stage 3 reads r2, the flash reads r6)
let drift = 0
let k = 2
while k <= 5
  meas tran tck2 when v(xs2.ckc)=$&half rise=$&k
  meas tran tck3 when v(xs3.ckc)=$&half rise=$&k
  meas tran tckf when v(fck)=$&half rise=$&k
  let tck2b = tck2 + 1e-9
  let tck3b = tck3 + 1e-9
  let tckfb = tckf + 1e-9
  meas tran r1a find v(r1) at=$&tck2
  meas tran r1b find v(r1) at=$&tck2b
  meas tran r2a find v(r2) at=$&tck3
  meas tran r2b find v(r2) at=$&tck3b
  meas tran r6a find v(r6) at=$&tckf
  meas tran r6b find v(r6) at=$&tckfb
  let d1 = 1000 * abs(r1b - r1a)
  let d2 = 1000 * abs(r2b - r2a)
  let d6 = 1000 * abs(r6b - r6a)
  echo "edge $&k: r1 moves $&d1 mV, r2 $&d2 mV, r6 $&d6 mV"
  if d1 > drift
    let drift = d1
  end
  if d2 > drift
    let drift = d2
  end
  if d6 > drift
    let drift = d6
  end
  let k = k + 1
end
echo "drift_mv = $&drift"

* dead zone: the summing-node span where the net output current is too small to move the
* stage's own load by 1 mV in 20 ns (300 fF, 150 fF and 40 fF give 15 nA, 7.5 nA and 2 nA)
let rate = 0.012 / 1200e-9
let ia1 = abs(i(vdzo1))
let ia2 = abs(i(vdzo2))
let ia6 = abs(i(vdzo6))
meas tran in1 when ia1=15e-9 td=200n fall=1
meas tran out1 when ia1=15e-9 td=200n rise=1
meas tran in2 when ia2=7.5e-9 td=200n fall=1
meas tran out2 when ia2=7.5e-9 td=200n rise=1
meas tran in6 when ia6=2e-9 td=200n fall=1
meas tran out6 when ia6=2e-9 td=200n rise=1
let deadzone1 = 1000 * rate * (out1 - in1)
let deadzone2 = 1000 * rate * (out2 - in2)
let deadzone6 = 1000 * rate * (out6 - in6)
echo "deadzone_stage1_mv = $&deadzone1"
echo "deadzone_stage2_mv = $&deadzone2"
echo "deadzone_stage6_mv = $&deadzone6"
let deadzone = deadzone1
if deadzone2 > deadzone
  let deadzone = deadzone2
end
if deadzone6 > deadzone
  let deadzone = deadzone6
end
echo "deadzone_mv = $&deadzone"
.endc
.end
