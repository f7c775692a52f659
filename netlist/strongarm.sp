* StrongARM latch comparator
.subckt strongarm inp inn clk outp outn vdd vss

* input pair and tail
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: twice as wide gains 3% at 0.6 V, ss_cold
XMinp drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.4 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ LVT 3.5/0.4: decides in 2.4 ns at 0.6 V, ss_cold, and 6.5 mV sigma
XMinn drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.4 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ matched to XMinp

* cross-coupled latch
XMlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ LVT 1.4/0.3: 5 mV sigma at the input, turns on early at 0.6 V
XMlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matched to XMlatch_np
XMlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small: light latch nodes
XMlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to XMlatch_pp

* reset while clk is low
XMreset_lp latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: the reset phase lasts about 100 ns
XMreset_ln latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMreset_dp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the last decision from the drains
XMreset_dn drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* kickback cancellation
* Each input also drives an LVT gate whose channel collapses as clk_slow rises. It returns
* about the charge that the input device draws when the tail turns on. The resistor
* delays clk_slow so that both happen together with 0.1 to 0.3 ns clock edges.
XRslow clk clk_slow vss sky130_fd_pr__res_high_po w=0.35 l=6 $ about 7 kOhm, sets the delay
XMcancel_p clk_slow inp clk_slow vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.93 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate area of XMinp, narrower to balance an idle input
XMcancel_n clk_slow inn clk_slow vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.93 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XMcancel_p

* output inverters, 10 fF load each
XMout_pn outp latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds outp low through reset
XMout_pp outp latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF rises in 0.26 ns at 1.05 V, ss_cold
XMout_nn outn latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMout_pn
XMout_np outn latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMout_pp

.ends strongarm
