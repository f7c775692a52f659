* Converter start-up from a supply ramp
.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} lsb={1.2/256} tstop={16*tclk}

* KLU solves this deck faster than the default solver
.option klu
* the supply is within 1 % of its final value at 0.99 us, and edge 0 is the next rising clock
* edge, at 5.5 periods
.param tedge0={5.5*tclk}

* supply ramp over 1 us, references through 100 Ohm
vvdd vdd 0 pwl(0 0 1u {vdd})
vvrefp refp_src 0 1.5
vvcm cm_src 0 0.9
vvrefn refn_src 0 0.3
rrefp refp_src vrefp 100
rcm cm_src vcm 100
rrefn refn_src vrefn 100

* clock, 1 ns edges through 50 Ohm, running from the start
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50

* input held at the centre of code 150
vlevel level 0 {0.3+150.5*lsb}

* column source, 5 kOhm into the 2 pF hold capacitor
rsrc level vin 5k
chold vin 0 2p

* converter and correction logic
.include benches/converter.inc

* reset released 1 ns after edge 0
vrst rst_src 0 pwl(0 0 {tedge0+1n} 0 {tedge0+2n} {vdd})
rrst rst_src rst_n 50

.csparam tstop={tstop}

.control
save v(clk) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd)
* every node starts at 0 V
tran 0.5n $&tstop uic
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(clk) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata startup.txt v(vdd) v(clk) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
