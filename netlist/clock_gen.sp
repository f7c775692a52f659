* Two-phase clock generator
.subckt clock_gen clk phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n vdd vss

* Internal nets are a few um long, so they carry no wire load. The phase lines
* that leave the cell are loaded in the testbench.

* clock input
* 0.5 um / 1.2 um: light load on the clk pin
XMclk_inv_n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclk_inv_p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMclk_buf_n clk_buf clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclk_buf_p clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* phase 1 start, held off until phi2 has fallen
* 0.5 um / 2 um: series PMOS doubled, feedback load under 10 fF
XMstart1_na start1 clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMstart1_nb start1 phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMstart1_pa start1_stack clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstart1_pb start1 phi2 start1_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMearly1_a_n early1_bar start1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMearly1_a_p early1_bar start1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMearly1_b_n early1 early1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMearly1_b_p early1 early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* phi1e and phi1e_n drivers
* taper of about 3 into the final stage
* always-on pass gate matches the splitting inverter delay
XMphi1e_pre_n phi1e_drive early1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMphi1e_pre_p phi1e_drive early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMphi1e_split_n phi1e_true phi1e_drive vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMphi1e_split_p phi1e_true phi1e_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMphi1e_pass_n phi1e_drive vdd phi1e_comp vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMphi1e_pass_p phi1e_drive vss phi1e_comp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um / 7.5 um: 300 fF in 0.6 ns at ss_cold
XMfinal_phi1e_bar_n phi1e_n phi1e_true vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMfinal_phi1e_bar_p phi1e_n phi1e_true vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMfinal_phi1e_n phi1e phi1e_comp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMfinal_phi1e_p phi1e phi1e_comp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* early lead of phi1e over phi1
* 0.82 um channels: lead of 1.16 ns at ff_cold and 2.04 ns at ss_cold
XMlead1_1_n lead1_1 early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead1_1_p lead1_1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead1_2_n lead1_2 lead1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead1_2_p lead1_2 lead1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead1_3_n lead1_3 lead1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead1_3_p lead1_3 lead1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead1_4_n lead1_4 lead1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead1_4_p lead1_4 lead1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phi1 and phi1_n drivers
* taper of about 3 into the final stage
* always-on pass gate matches the splitting inverter delay
XMphi1_pre_n phi1_drive lead1_4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMphi1_pre_p phi1_drive lead1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMphi1_split_n phi1_true phi1_drive vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMphi1_split_p phi1_true phi1_drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMphi1_pass_n phi1_drive vdd phi1_comp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMphi1_pass_p phi1_drive vss phi1_comp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 5 um / 12 um: 500 fF in 0.6 ns at ss_cold
XMfinal_phi1_bar_n phi1_n phi1_true vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfinal_phi1_bar_p phi1_n phi1_true vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMfinal_phi1_n phi1 phi1_comp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfinal_phi1_p phi1 phi1_comp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* phase 2 start, held off until phi1 has fallen
* 0.5 um / 2 um: series PMOS doubled, feedback load under 10 fF
XMstart2_na start2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMstart2_nb start2 phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMstart2_pa start2_stack clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstart2_pb start2 phi1 start2_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMearly2_a_n early2_bar start2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMearly2_a_p early2_bar start2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMearly2_b_n early2 early2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMearly2_b_p early2 early2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* phi2e and phi2e_n drivers
* taper of about 3 into the final stage
* always-on pass gate matches the splitting inverter delay
XMphi2e_pre_n phi2e_drive early2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMphi2e_pre_p phi2e_drive early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMphi2e_split_n phi2e_true phi2e_drive vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMphi2e_split_p phi2e_true phi2e_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMphi2e_pass_n phi2e_drive vdd phi2e_comp vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMphi2e_pass_p phi2e_drive vss phi2e_comp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um / 7.5 um: 300 fF in 0.6 ns at ss_cold
XMfinal_phi2e_bar_n phi2e_n phi2e_true vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMfinal_phi2e_bar_p phi2e_n phi2e_true vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMfinal_phi2e_n phi2e phi2e_comp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMfinal_phi2e_p phi2e phi2e_comp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* early lead of phi2e over phi2
* 0.82 um channels: lead of 1.16 ns at ff_cold and 2.04 ns at ss_cold
XMlead2_1_n lead2_1 early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead2_1_p lead2_1 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead2_2_n lead2_2 lead2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead2_2_p lead2_2 lead2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead2_3_n lead2_3 lead2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead2_3_p lead2_3 lead2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead2_4_n lead2_4 lead2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlead2_4_p lead2_4 lead2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phi2 and phi2_n drivers
* taper of about 3 into the final stage
* always-on pass gate matches the splitting inverter delay
XMphi2_pre_n phi2_drive lead2_4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMphi2_pre_p phi2_drive lead2_4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMphi2_split_n phi2_true phi2_drive vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMphi2_split_p phi2_true phi2_drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMphi2_pass_n phi2_drive vdd phi2_comp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMphi2_pass_p phi2_drive vss phi2_comp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 5 um / 12 um: 500 fF in 0.6 ns at ss_cold
XMfinal_phi2_bar_n phi2_n phi2_true vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfinal_phi2_bar_p phi2_n phi2_true vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMfinal_phi2_n phi2 phi2_comp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfinal_phi2_p phi2 phi2_comp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends clock_gen
