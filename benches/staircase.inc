* Converter staircase bench body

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

* column source, 5 kOhm into the 2 pF hold capacitor
rsrc level vin 5k
chold vin 0 2p

* converter and correction logic
.include benches/converter.inc

* reset released between clock edges
vrst rst_src 0 pwl(0 0 {0.75*tclk} 0 {0.75*tclk+1n} {vdd})
rrst rst_src rst_n 50

.csparam tclk={tclk} tstop={tstop}

.control
save v(clk) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vdd) v(vrefp) v(vcm) v(vrefn) i(vvdd) i(vvrefp) i(vvcm) i(vvrefn) v(vin)
+ v(xadc.r1) v(xadc.r6)
* the analysis runs here, so that batch mode does not run it a second time
tran 0.5n $&tstop

* power at the pins, supply and the three references, over the 20 conversions
let pins = -(v(vdd)*i(vvdd) + v(vrefp)*i(vvrefp) + v(vcm)*i(vvcm) + v(vrefn)*i(vvrefn))
let tfirst = 3*tclk
meas tran pins_avg avg pins from=$&tfirst to=$&tstop
let power = 1000*pins_avg
echo "power_mw = $&power"

* bits for the post script
set wr_singlescale
set wr_vecnames
linearize v(clk) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata codes.txt v(clk) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
