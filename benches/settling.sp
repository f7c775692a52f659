* First-stage settling, 40 ns into amplification
.include netlist/stage1.sp
.include netlist/stage2.sp

.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} tstop={6*tclk}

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

* inputs with the largest residue steps: both ends of the range, and each side of both thresholds
* conversion k is sampled at falling edge k and amplified in the low phase after it
* the first conversion only warms the stage up from its operating point
vlevel level 0 pwl(0 0.9
+ {1.25*tclk} 0.9 {1.25*tclk+1n} 0.31
+ {2.25*tclk} 0.31 {2.25*tclk+1n} 1.49
+ {3.25*tclk} 1.49 {3.25*tclk+1n} 1.06
+ {4.25*tclk} 1.06 {4.25*tclk+1n} 0.74)
rsrc level vin 5k
chold vin 0 2p

* stage 1 loaded by stage 2
xs1 vin r1 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi1 lo1 vdd 0 stage1
xs2 r1 r2 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi2 lo2 vdd 0 stage2
cphi1 hi1 0 2f
cplo1 lo1 0 2f
cphi2 hi2 0 2f
cplo2 lo2 0 2f
* stage 2 drives the 100 fF input of stage 3 and its comparators
cload r2 0 120f


.csparam tstop={tstop}

.control
save v(r1) v(phi1e) v(phi2) v(phi2e) v(vin) v(vdd) v(hi1) v(lo1) v(vrefp) v(vcm) v(vrefn)
* the analysis runs here, so that batch mode does not run it a second time
tran 0.1n $&tstop
let half = v(vdd)[0] / 2

* amplification k starts as phi2 rises, and stage 2 samples as phi2e falls
* the residue error is taken against 2 vin - VDAC, with vin as stage 1 sampled it (phi1e falling)
* and VDAC as the stage decided
let worst = 0
let low = 1e9
let high = -1e9
let k = 2
while k <= 5
  meas tran tstart when v(phi2)=$&half rise=$&k
  meas tran tsample when v(phi2e)=$&half td=$&tstart fall=1
  let t40 = tstart + 40e-9
  meas tran early find v(r1) at=$&t40
  meas tran final find v(r1) at=$&tsample
  meas tran tsampled when v(phi1e)=$&half fall=$&k
  meas tran held find v(vin) at=$&tsampled
  meas tran above find v(hi1) at=$&tsample
  meas tran below find v(lo1) at=$&tsample
  meas tran refp find v(vrefp) at=$&tsample
  meas tran refm find v(vcm) at=$&tsample
  meas tran refn find v(vrefn) at=$&tsample
  let dac = refm
  if above > half
    let dac = refp
  end
  if below > half
    let dac = refn
  end
  let err = 1000 * abs(early - final)
  let residue = 1000 * (final - (2 * held - dac))
  echo "conversion $&k: input $&held V, residue $&final V, 40 ns error $&err mV, residue error $&residue mV"
  if err > worst
    let worst = err
  end
  if residue < low
    let low = residue
  end
  if residue > high
    let high = residue
  end
  let k = k + 1
end
echo "error_mv = $&worst"
let spread = high - low
echo "spread_mv = $&spread"
.endc
.end
