* Pipeline stages against their ideal residue
.include netlist/stage1.sp
.include netlist/stage2.sp
.include netlist/stage3.sp

.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} tstop={16.05*tclk}

* KLU solves this deck about a third faster than the default solver, with the same decisions
.option klu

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

* conversion k is sampled at falling edge k, and its level is set a quarter period after
* the edge before, while stage 1 holds
* 1: warm-up; 2, 3: ends of the range; 4 to 7: each side of both thresholds; 8: dead-zone
* test; 9: its repeat without the test, which the test is read against; 10 and 12: beyond the
* range, each followed by a repeat of an end. The model's characterisation stops after 9.
vlevel level 0 pwl(0 0.9
+ {1.25*tclk} 0.9 {1.25*tclk+1n} 0.300
+ {2.25*tclk} 0.300 {2.25*tclk+1n} 1.500
+ {3.25*tclk} 1.500 {3.25*tclk+1n} 0.745
+ {4.25*tclk} 0.745 {4.25*tclk+1n} 0.755
+ {5.25*tclk} 0.755 {5.25*tclk+1n} 1.045
+ {6.25*tclk} 1.045 {6.25*tclk+1n} 1.055
+ {7.25*tclk} 1.055 {7.25*tclk+1n} 0.9
+ {9.25*tclk} 0.9 {9.25*tclk+1n} 0.2
+ {10.25*tclk} 0.2 {10.25*tclk+1n} 0.300
+ {11.25*tclk} 0.300 {11.25*tclk+1n} 1.6
+ {12.25*tclk} 1.6 {12.25*tclk+1n} 1.500)
rsrc level vin 5k
chold vin 0 2p

* six stages chained as in the core, stage 6 driving the flash
xs1 vin r1 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi1 lo1 vdd 0 stage1
xs2 r1 r2 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi2 lo2 vdd 0 stage2
xs3 r2 r3 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi3 lo3 vdd 0 stage3 wo=1
xs4 r3 r4 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi4 lo4 vdd 0 stage3 wo=1
xs5 r4 r5 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi5 lo5 vdd 0 stage3 wo=1
xs6 r5 r6 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi6 lo6 vdd 0 stage3 wo=0.84
cphi1 hi1 0 2f
cplo1 lo1 0 2f
cphi2 hi2 0 2f
cplo2 lo2 0 2f
cphi3 hi3 0 2f
cplo3 lo3 0 2f
cphi4 hi4 0 2f
cplo4 lo4 0 2f
cphi5 hi5 0 2f
cplo5 lo5 0 2f
cphi6 hi6 0 2f
cplo6 lo6 0 2f

* flash clocked and stage 6 loaded as in the core
xfk1n fk1 phi1e_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfk1p fk1 phi1e_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfk2n fck fk1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfk2p fck fk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1 r6 t2 fck f1 f1_n vdd 0 strongarm
xf2 r6 t4 fck f2 f2_n vdd 0 strongarm
xf3 r6 t6 fck f3 f3_n vdd 0 strongarm
xcl6 r6 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcl7 r6 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cpf1 f1 0 2f
cpf2 f2 0 2f
cpf3 f3 0 2f

* dead-zone test, bench only: in conversion 8, once each loop has come to rest, charge
* is pushed into its summing node and pulled back, so that the node ramps at about
* 50 uV/ns while the loop lets it through: up for 10 ns, down for 20 ns, up for 10 ns
* stage 1 amplifies conversion 8 from 8 periods, and each later stage half a period after
* the one before it
.param tinj1={8*tclk+45n} tinj2={8.5*tclk+45n} tinj3={9*tclk+45n}
.param tinj4={9.5*tclk+45n} tinj5={10*tclk+45n} tinj6={10.5*tclk+45n}
iinj1 0 xs1.sum pwl(0 0 {tinj1} 0 {tinj1+0.1n} 21n {tinj1+10n} 21n {tinj1+10.1n} -21n
+ {tinj1+30n} -21n {tinj1+30.1n} 21n {tinj1+40n} 21n {tinj1+40.1n} 0)
iinj2 0 xs2.sum pwl(0 0 {tinj2} 0 {tinj2+0.1n} 10.5n {tinj2+10n} 10.5n {tinj2+10.1n} -10.5n
+ {tinj2+30n} -10.5n {tinj2+30.1n} 10.5n {tinj2+40n} 10.5n {tinj2+40.1n} 0)
iinj3 0 xs3.sum pwl(0 0 {tinj3} 0 {tinj3+0.1n} 5.3n {tinj3+10n} 5.3n {tinj3+10.1n} -5.3n
+ {tinj3+30n} -5.3n {tinj3+30.1n} 5.3n {tinj3+40n} 5.3n {tinj3+40.1n} 0)
iinj4 0 xs4.sum pwl(0 0 {tinj4} 0 {tinj4+0.1n} 5.3n {tinj4+10n} 5.3n {tinj4+10.1n} -5.3n
+ {tinj4+30n} -5.3n {tinj4+30.1n} 5.3n {tinj4+40n} 5.3n {tinj4+40.1n} 0)
iinj5 0 xs5.sum pwl(0 0 {tinj5} 0 {tinj5+0.1n} 5.3n {tinj5+10n} 5.3n {tinj5+10.1n} -5.3n
+ {tinj5+30n} -5.3n {tinj5+30.1n} 5.3n {tinj5+40n} 5.3n {tinj5+40.1n} 0)
iinj6 0 xs6.sum pwl(0 0 {tinj6} 0 {tinj6+0.1n} 5.3n {tinj6+10n} 5.3n {tinj6+10.1n} -5.3n
+ {tinj6+30n} -5.3n {tinj6+30.1n} 5.3n {tinj6+40n} 5.3n {tinj6+40.1n} 0)

.csparam tstop={tstop}

.control
save v(vin) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(phi1) v(phi2) v(phi1e) v(phi2e) v(vdd)
+ v(hi1) v(lo1) v(hi2) v(lo2) v(hi3) v(lo3) v(hi4) v(lo4) v(hi5) v(lo5) v(hi6) v(lo6)
+ v(vrefp) v(vcm) v(vrefn) v(xs1.g) v(xs2.g) v(xs3.g) v(xs4.g) v(xs5.g) v(xs6.g)
+ v(xs1.sum) v(xs2.sum) v(xs3.sum) v(xs4.sum) v(xs5.sum) v(xs6.sum)

* output-stage currents for the rest current of each stage
* Stage 1 is extracted, so its output devices go by the extraction's names, and their gate
* voltages are kept to show the post script that the names still point at them.
save @m.xs1.x120.msky130_fd_pr__nfet_01v8[id] @m.xs1.x46.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xs1.x120.msky130_fd_pr__nfet_01v8[vgs] @m.xs1.x46.msky130_fd_pr__pfet_01v8_hvt[vgs]
+ v(xs1.vcn) v(xs1.vcp)
+ @m.xs2.xamp.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xs2.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xs3.xamp.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xs3.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xs4.xamp.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xs4.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xs5.xamp.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xs5.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xs6.xamp.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xs6.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]

* the analysis runs here, so that batch mode does not run it a second time
* The step is held under 0.1 ns: held under 0.2 ns, the stage-2 and stage-3 comparators
* decided wrongly at ff_cold, 130 mV and 420 mV past their threshold.
tran 0.1n $&tstop

* waveforms for the post script, on the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(vin) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(phi1) v(phi2) v(phi1e) v(phi2e) v(vdd)
+ v(hi1) v(lo1) v(hi2) v(lo2) v(hi3) v(lo3) v(hi4) v(lo4) v(hi5) v(lo5) v(hi6) v(lo6)
+ v(vrefp) v(vcm) v(vrefn) v(xs1.g) v(xs2.g) v(xs3.g) v(xs4.g) v(xs5.g) v(xs6.g)
+ v(xs1.sum) v(xs2.sum) v(xs3.sum) v(xs4.sum) v(xs5.sum) v(xs6.sum)

* output-stage currents under short names
let in1 = @m.xs1.x120.msky130_fd_pr__nfet_01v8[id]
let ip1 = @m.xs1.x46.msky130_fd_pr__pfet_01v8_hvt[id]
let gn1 = @m.xs1.x120.msky130_fd_pr__nfet_01v8[vgs]
let gp1 = @m.xs1.x46.msky130_fd_pr__pfet_01v8_hvt[vgs]
let in2 = @m.xs2.xamp.xm3n.msky130_fd_pr__nfet_01v8[id]
let ip2 = @m.xs2.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
let in3 = @m.xs3.xamp.xm3n.msky130_fd_pr__nfet_01v8[id]
let ip3 = @m.xs3.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
let in4 = @m.xs4.xamp.xm3n.msky130_fd_pr__nfet_01v8[id]
let ip4 = @m.xs4.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
let in5 = @m.xs5.xamp.xm3n.msky130_fd_pr__nfet_01v8[id]
let ip5 = @m.xs5.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
let in6 = @m.xs6.xamp.xm3n.msky130_fd_pr__nfet_01v8[id]
let ip6 = @m.xs6.xamp.xm3p.msky130_fd_pr__pfet_01v8_hvt[id]
wrdata rest.txt in1 in2 in3 in4 in5 in6 ip1 ip2 ip3 ip4 ip5 ip6 gn1 gp1 v(xs1.vcn) v(xs1.vcp)
+ v(vdd)
.endc
.end
