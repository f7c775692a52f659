* First pipeline stage
.subckt stage1 vin out vrefp vcm vrefn th_hi th_lo ps ps_n pse pse_n pa pa_n hi lo vdd vss

* input sampling switch
xin vin bs ps ps_n vdd vss bootstrap_switch

* join the feedback capacitor to the input while sampling
* low-threshold 2 um and 4 um: 3.3 kOhm at mid-rail and ss_cold
xjn bs ps bf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjp bs ps_n bf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling capacitor Cs, 4 units, top plates on the summing node
xcs0 sum bs sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1 sum bs sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2 sum bs sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs3 sum bs sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* feedback capacitor Cf, 4 units
xcf0 sum bf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf1 sum bf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2 sum bf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf3 sum bf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* summing-node switch to VCM, opened first on the early phase
* minimum low-threshold pair for little charge on the sample: 36 kOhm at ss_cold, a 22 ns
* time constant with about 600 fF against a 94 ns sampling phase
xsn sum pse vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp sum pse_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring amplifier, auto-zeroed on the early phase and enabled only while amplifying
* w2 = 2.25 um and wbn = 1.26 um: a second stage 1.5 times as wide drives vcp and vcn faster,
* and the bias NMOS of twice the width keeps the gap between them from growing where the
* second-stage current is large (ff, 85 C). Together they narrow the spread of the output
* stage's rest current over the corners: less of it at ss, 0 C, where the drawn stage rang when
* its residue ended mid-range, and more at ff, 85 C, where its residue crept near 0.3 V.
* waz = 0.7 um: the auto-zero NMOS's charge cancels part of its PMOS's on g, which had left
* stage 1's residue 4 mV to 6 mV low at tt, 85 C, 1.7 V. Wider ones moved stage 6's inputs in
* the stage deck beyond its range and so raised its fitted gain error.
xamp sum out pse pse_n pa pa_n g v1 vcp vcn x vdd vss ringamp wi=4 wo=4 w2=2.25 wbn=1.26 waz=0.7

* feedback switch, closed while amplifying
* 2 um and 4 um: 3.3 kOhm in series with 200 fF is far inside the 40 ns window
xfn bf pa out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp bf pa_n out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output reset to VCM while sampling
* the amplifier then slews at most 0.6 V
xrn out ps vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp out ps_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference selection for Cs
xdac hi lo pa bs vrefp vcm vrefn vdd vss dac_switch

* comparator clock from the early phase
* fires after the summing node floats, while the stage ahead still drives vin
xck1n ck1 pse_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1p ck1 pse_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck2n ckc ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ckc ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sub-ADC comparators
xchi vin th_hi ckc hi hi_n vdd vss strongarm
xclo th_lo vin ckc lo lo_n vdd vss strongarm
.ends stage1
