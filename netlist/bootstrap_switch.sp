* Bootstrapped sampling switch
.subckt bootstrap_switch vin vout clk clk_n vdd vss

* sampling switch
* 5 um: 286 Ohm worst at vin 1.5 V, ss_hot
XMswitch vout gate vin vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* boost capacitor, about 200 fF
* 10 um square: gate drive of 0.88 to 0.9 vdd with vin at 1.5 V
XCboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bottom plate to vin while on
* 2 um: bottom plate follows vin within 0.5 ns
XMinput bottom gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plate to vss while off
* The clamp lets go about 0.2 ns after clk rises, so the plate stays at vss while the gate
* draws its charge from the capacitor. Released with clk_n, the plate dipped to -0.33 V at ss_cold.
XMclamp bottom clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long NMOS channel sets the release delay, short PMOS holds the clamp against clk kickback
XMclamp_n clamp clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp_p clamp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plate to vdd while off
* An NMOS with a pumped gate charges the top plate, so no p+ junction on vdd sits in a well
* that the top plate drags below vdd.
XMcharge top pump_b vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pump for the charger, high while clk is low
* 1 um pair and 27 fF: pump_b reaches vdd + 1.3 V, enough to pass vdd
XMpump_a pump_a pump_b vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpump_b pump_b pump_a vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCpump_a pump_a clk sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCpump_b pump_b clk_n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* top plate to gate while on
* n-well on the top plate, the highest node of the cell while on
* 4 um: gate rises within 0.5 ns
XMtop gate top_gate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top-plate switch control
* top_gate follows the bottom plate while on and returns to vdd while off
* 1 um: light load on the boosted gate
XMfollow top_gate gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstart top_gate clk bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrelease top_gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate to vss while off
* The cascode keeps the boosted gate off the lower device.
* 2 um: gate below vdd/2 in 0.21 ns at ss_hot
XMcascode gate vdd pulldown vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpulldown pulldown clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bootstrap_switch
