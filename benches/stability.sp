* Ring amplifier stability
.include netlist/stage1.sp
.include netlist/stage2.sp
.include netlist/stage3.sp

.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} tstop={5.75*tclk}

* KLU solves this deck faster than the default solver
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


.csparam tstop={tstop}

.control
save v(r1) v(r2) v(r6) v(phi1e) v(phi2e) v(vdd)
* the analysis runs here, so that batch mode does not run it a second time
tran 0.1n $&tstop

* waveforms for the post script, on the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata stability.txt v(r1) v(r2) v(r6) v(phi1e) v(phi2e) v(vdd)
.endc
.end
