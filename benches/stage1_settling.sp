* First-stage settling, stage 1 alone
.include netlist/stage1.sp

.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} tstop={8*tclk}

* phases as the clock generator gives them at tt: 2.25 ns gaps, early phases falling 1.5 ns
* ahead, 0.5 ns edges
.param gap=2.25n lead=1.5n edge=0.5n

* supply, references through 100 Ohm
vvdd vdd 0 {vdd}
vvrefp refp_src 0 1.5
vvcm cm_src 0 0.9
vvrefn refn_src 0 0.3
rrefp refp_src vrefp 100
rcm cm_src vcm 100
rrefn refn_src vrefn 100

* thresholds through the ladder's tap resistance, 3 of 8 segments of about 70 kOhm each
vthhi th_hi_src 0 1.05
vthlo th_lo_src 0 0.75
rthhi th_hi_src t5 53k
rthlo th_lo_src t3 53k
cthhi t5 0 500f
cthlo t3 0 500f

* each clock edge at half and whole periods starts the early phase's fall, the late phase
* falls one lead later and the other pair rises one gap after that
vphi1 phi1_src 0 pulse(0 {vdd} {tclk/2+lead+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
vphi1n phi1_n_src 0 pulse({vdd} 0 {tclk/2+lead+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
vphi1e phi1e_src 0 pulse(0 {vdd} {tclk/2+lead+gap} {edge} {edge} {tclk/2-gap-lead-edge} {tclk})
vphi1en phi1e_n_src 0 pulse({vdd} 0 {tclk/2+lead+gap} {edge} {edge} {tclk/2-gap-lead-edge} {tclk})
vphi2 phi2_src 0 pulse({vdd} 0 {tclk/2+lead} {edge} {edge} {tclk/2+gap-edge} {tclk})
vphi2n phi2_n_src 0 pulse(0 {vdd} {tclk/2+lead} {edge} {edge} {tclk/2+gap-edge} {tclk})
vphi2e phi2e_src 0 pulse({vdd} 0 {tclk/2} {edge} {edge} {tclk/2+lead+gap-edge} {tclk})
vphi2en phi2e_n_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2+lead+gap-edge} {tclk})

* phase drivers, about the output resistance of the clock generator's final inverters
rphi1 phi1_src phi1 200
rphi1n phi1_n_src phi1_n 200
rphi1e phi1e_src phi1e 200
rphi1en phi1e_n_src phi1e_n 200
rphi2 phi2_src phi2 200
rphi2n phi2_n_src phi2_n 200
rphi2e phi2e_src phi2e 200
rphi2en phi2e_n_src phi2e_n 200

* inputs as in the settling bench, one conversion a period
vlevel level 0 pwl(0 0.9
+ {1.25*tclk} 0.9 {1.25*tclk+1n} 0.31
+ {2.25*tclk} 0.31 {2.25*tclk+1n} 1.49
+ {3.25*tclk} 1.49 {3.25*tclk+1n} 1.06
+ {4.25*tclk} 1.06 {4.25*tclk+1n} 0.74
+ {5.25*tclk} 0.74 {5.25*tclk+1n} 0.300
+ {6.25*tclk} 0.300 {6.25*tclk+1n} 1.500)
rsrc level vin 5k
chold vin 0 2p

* stage 1
xs1 vin r1 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi1 lo1 vdd 0 stage1
cphi1 hi1 0 2f
cplo1 lo1 0 2f

* load: the sampling network of stage 2 from kit devices, as in netlist/stage2.sp, since a
* bench of this configuration may hold no other cell; its two comparator inputs and the
* output wire as capacitors
xinn r1 phi2 bs2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp r1 phi2_n bs2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjn bs2 phi2 bf2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjp bs2 phi2_n bf2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs0 sum2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1 sum2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf0 sum2 bf2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf1 sum2 bf2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsn sum2 phi2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp sum2 phi2e_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbs2 bs2 0 8f
cbf2 bf2 0 8f
csum2 sum2 0 9f
ccomp r1 0 16f
cwire r1 0 15f

.csparam tstop={tstop}

.control
save v(r1) v(phi1e) v(phi2) v(phi2e) v(vin) v(vdd) v(hi1) v(lo1) v(vrefp) v(vcm) v(vrefn)
* the analysis runs here, so that batch mode does not run it a second time
tran 0.1n $&tstop

* waveforms for the post script, on the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(r1) v(phi1e) v(phi2) v(phi2e) v(vin) v(vdd) v(hi1) v(lo1) v(vrefp) v(vcm) v(vrefn)
.endc
.end
