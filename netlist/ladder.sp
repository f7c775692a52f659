* Reference ladder
.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss

* eight equal segments, 150 mV each
XR1 vrefn t1 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ 90 um: 4.1 uA at ff_cold, res low
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ same as XR1
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ same as XR1
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ same as XR1
XR5 t4 t5 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ same as XR1
XR6 t5 t6 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ same as XR1
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ same as XR1
XR8 t7 vrefp vss sky130_fd_pr__res_high_po w=0.69 l=90 $ same as XR1

* tap decoupling against kickback
* Three comparators fire together on t3 and on t5, and their kickback would move a bare
* tap by up to 47 mV while they decide. The capacitors hold every tap within 10 mV.
XCt3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3 $ 10 units for three comparators at once
XCt5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3 $ 10 units, as t3
XCt2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 $ 4 units for one flash comparator
XCt4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 $ 4 units, as t2
XCt6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 $ 4 units, as t2

* tap wiring, estimated
Cwire_t3 t3 vss 60f $ runs past six stages
Cwire_t5 t5 vss 60f $ runs past six stages
Cwire_t2 t2 vss 20f $ flash only
Cwire_t4 t4 vss 20f $ flash only
Cwire_t6 t6 vss 20f $ flash only

.ends ladder
