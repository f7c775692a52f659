* Pipeline core: six stages, flash, ladder and clocks
.subckt adc_core vin clk vrefp vcm vrefn hi1 hi2 hi3 hi4 hi5 hi6 lo1 lo2 lo3 lo4 lo5 lo6 f1 f2 f3 vdd vss

* clock phases
xclk clk phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n vdd vss clock_gen

* comparator thresholds
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss ladder

* odd stages sample on phi1, even stages on phi2
xs1 vin r1 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi1 lo1 vdd vss stage1
xs2 r1 r2 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi2 lo2 vdd vss stage2
xs3 r2 r3 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi3 lo3 vdd vss stage3 wo=1
xs4 r3 r4 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi4 lo4 vdd vss stage3 wo=1
xs5 r4 r5 vrefp vcm vrefn t5 t3 phi1 phi1_n phi1e phi1e_n phi2 phi2_n hi5 lo5 vdd vss stage3 wo=1
* stage 6 drives only the flash, so its output stage is the smallest that the kit allows
xs6 r5 r6 vrefp vcm vrefn t5 t3 phi2 phi2_n phi2e phi2e_n phi1 phi1_n hi6 lo6 vdd vss stage3 wo=0.84

* stage-6 load, two MIM units, as the next stage loads stages 3 to 5
* With the flash alone (about 40 fF) its loop rang at ss_cold in two mismatch samples of five.
xcl6 r6 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcl7 r6 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* flash clock from phi1e_n, as for an odd stage
* stage 6 amplifies on phi1, so the flash decides as phi1e falls while stage 6 still drives r6
xfk1n fk1 phi1e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfk1p fk1 phi1e_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfk2n fck fk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfk2p fck fk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flash comparators at 0.6 V, 0.9 V and 1.2 V
xf1 r6 t2 fck f1 f1_n vdd vss strongarm
xf2 r6 t4 fck f2 f2_n vdd vss strongarm
xf3 r6 t6 fck f3 f3_n vdd vss strongarm

* estimated wire loads
* phases and references run along six stages, about 300 um of metal 2 each
cw_phi1 phi1 vss 40f
cw_phi1_n phi1_n vss 40f
cw_phi1e phi1e vss 40f
cw_phi1e_n phi1e_n vss 40f
cw_phi2 phi2 vss 40f
cw_phi2_n phi2_n vss 40f
cw_phi2e phi2e vss 40f
cw_phi2e_n phi2e_n vss 40f
cw_vrefp vrefp vss 40f
cw_vcm vcm vss 40f
cw_vrefn vrefn vss 40f
cw_t3 t3 vss 40f
cw_t5 t5 vss 40f
cw_fck fck vss 5f
.ends adc_core
