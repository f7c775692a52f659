* Converter staircase, 20 levels
.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} lsb={1.2/256} tstop={27*tclk}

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

* level k sits at the centre of code floor(12.8 (k + 0.5)) and changes a quarter period after
* the falling edge that sampled level k - 1, so it has 3/4 of a period to settle before its own
vlevel level 0 pwl(
+ 0 {0.3+6.5*lsb}
+ {3.25*tclk} {0.3+6.5*lsb} {3.25*tclk+1n} {0.3+19.5*lsb}
+ {4.25*tclk} {0.3+19.5*lsb} {4.25*tclk+1n} {0.3+32.5*lsb}
+ {5.25*tclk} {0.3+32.5*lsb} {5.25*tclk+1n} {0.3+44.5*lsb}
+ {6.25*tclk} {0.3+44.5*lsb} {6.25*tclk+1n} {0.3+57.5*lsb}
+ {7.25*tclk} {0.3+57.5*lsb} {7.25*tclk+1n} {0.3+70.5*lsb}
+ {8.25*tclk} {0.3+70.5*lsb} {8.25*tclk+1n} {0.3+83.5*lsb}
+ {9.25*tclk} {0.3+83.5*lsb} {9.25*tclk+1n} {0.3+96.5*lsb}
+ {10.25*tclk} {0.3+96.5*lsb} {10.25*tclk+1n} {0.3+108.5*lsb}
+ {11.25*tclk} {0.3+108.5*lsb} {11.25*tclk+1n} {0.3+121.5*lsb}
+ {12.25*tclk} {0.3+121.5*lsb} {12.25*tclk+1n} {0.3+134.5*lsb}
+ {13.25*tclk} {0.3+134.5*lsb} {13.25*tclk+1n} {0.3+147.5*lsb}
+ {14.25*tclk} {0.3+147.5*lsb} {14.25*tclk+1n} {0.3+160.5*lsb}
+ {15.25*tclk} {0.3+160.5*lsb} {15.25*tclk+1n} {0.3+172.5*lsb}
+ {16.25*tclk} {0.3+172.5*lsb} {16.25*tclk+1n} {0.3+185.5*lsb}
+ {17.25*tclk} {0.3+185.5*lsb} {17.25*tclk+1n} {0.3+198.5*lsb}
+ {18.25*tclk} {0.3+198.5*lsb} {18.25*tclk+1n} {0.3+211.5*lsb}
+ {19.25*tclk} {0.3+211.5*lsb} {19.25*tclk+1n} {0.3+224.5*lsb}
+ {20.25*tclk} {0.3+224.5*lsb} {20.25*tclk+1n} {0.3+236.5*lsb}
+ {21.25*tclk} {0.3+236.5*lsb} {21.25*tclk+1n} {0.3+249.5*lsb})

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
.end
