* First-stage input-referred noise, an estimate
.include netlist/stage1.sp
.include netlist/stage2.sp

.param vdd=1.8

* supply, references through 100 Ohm
vvdd vdd 0 {vdd}
vvrefp refp_src 0 1.5
vvcm cm_src 0 0.9 ac 1
vvrefn refn_src 0 0.3
rrefp refp_src vrefp 100
rcm cm_src vcm 100
rrefn refn_src vrefn 100
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* stage 1 frozen in amplification at mid-scale, so VCM drives Cs
* the early and late sampling phases sit 0.3 V beyond the rails: the auto-zero switch then leaks
* four decades less than the 1 TOhm bench path below, which sets the gate's DC level
vps ps 0 -0.3
vpsn ps_n 0 {vdd+0.3}
vpa pa 0 {vdd}
vpan pa_n 0 0
vlevel level 0 0.9
rsrc level vin 5k
chold vin 0 2p
xs1 vin r1 vrefp vcm vrefn t5 t3 ps ps_n ps ps_n pa pa_n hi1 lo1 vdd 0 stage1
cphi1 hi1 0 2f
cplo1 lo1 0 2f

* stage 2 samples the residue
xs2 r1 r2 vrefp vcm vrefn t5 t3 pa pa_n pa pa_n ps ps_n hi2 lo2 vdd 0 stage2
cphi2 hi2 0 2f
cplo2 lo2 0 2f
cload r2 0 120f

* bench-only DC point: 1 TOhm from the output to the amplifier's gate closes the loop at DC only
* (pole below 1 Hz), and 15 nA drawn from the output makes one output device carry the current
* at the edge of its dead zone, where the loop stops
rdc r1 xs1.g 1e12
istop r1 0 15n

* MIM unit at this corner, for the kT/C terms
vunit unit 0 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
save all

* raw values for the post script, printed to 12 digits
set numdgt = 12

* amplifier noise at the stage output, 10 kHz to 10 GHz
noise v(r1) vvcm dec 20 10k 10g
setplot noise2
let raw_onoise_v = onoise_total
print raw_onoise_v

* unit capacitance from its admittance at 1 MHz
ac lin 1 1meg 1meg
let raw_cunit_f = abs(imag(i(vunit))) / (2 * pi * 1e6)
print raw_cunit_f

* simulation temperature for the kT/C terms
let raw_temp_c = @rsrc[temp]
print raw_temp_c
.endc
.end
