* First-stage settling bench body, shared by the settling decks
.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} tstop={13*tclk}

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

* inputs with the largest residue steps: near both ends of the range, each side of both
* thresholds, and the ends themselves; then inputs whose residues end mid-range (0.9 V to
* 1.02 V), where neither output device is near a rail and the loop has the least damping
* conversion k is sampled at falling edge k and amplified in the low phase after it
* the first conversion only warms the stage up from its operating point
vlevel level 0 pwl(0 0.9
+ {1.25*tclk} 0.9 {1.25*tclk+1n} 0.31
+ {2.25*tclk} 0.31 {2.25*tclk+1n} 1.49
+ {3.25*tclk} 1.49 {3.25*tclk+1n} 1.06
+ {4.25*tclk} 1.06 {4.25*tclk+1n} 0.74
+ {5.25*tclk} 0.74 {5.25*tclk+1n} 0.300
+ {6.25*tclk} 0.300 {6.25*tclk+1n} 1.500
+ {7.25*tclk} 1.500 {7.25*tclk+1n} 0.90
+ {8.25*tclk} 0.90 {8.25*tclk+1n} 0.60
+ {9.25*tclk} 0.60 {9.25*tclk+1n} 0.6158
+ {10.25*tclk} 0.6158 {10.25*tclk+1n} 0.64
+ {11.25*tclk} 0.64 {11.25*tclk+1n} 0.66)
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

* waveforms for the post script, on the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(r1) v(phi1e) v(phi2) v(phi2e) v(vin) v(vdd) v(hi1) v(lo1) v(vrefp) v(vcm) v(vrefn)
.endc
