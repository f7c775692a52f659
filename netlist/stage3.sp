* Pipeline stage for stages 3 to 6
.subckt stage3 vin out vrefp vcm vrefn th_hi th_lo ps ps_n pse pse_n pa pa_n hi lo vdd vss wo=1

* input sampling switch
* low-threshold 1 um and 2 um: 7.6 kOhm at mid-rail and ss_cold, with the previous ring
* amplifier driving vin
xinn vin ps bs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp vin ps_n bs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* join the feedback capacitor to the input while sampling
* low-threshold 2 um and 4 um: 3.3 kOhm at mid-rail and ss_cold
xjn bs ps bf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjp bs ps_n bf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling capacitor Cs, 1 unit, top plates on the summing node
xcs0 sum bs sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* feedback capacitor Cf, 1 unit
xcf0 sum bf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* summing-node switch to VCM, opened first on the early phase
* The stage ahead settles into this node while the switch pulls it back to VCM, so the switch
* sets how long the stage ahead must keep supplying current. At 0.42 um it took 10 ns to 15 ns
* at ss_hot and the residue ahead crept past the settling limit, so the pair is four times
* wider. Equal widths keep the charge that the two inject on opening about balanced.
xsn sum pse vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsp sum pse_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ring amplifier, auto-zeroed on the early phase and enabled only while amplifying
xamp sum out pse pse_n pa pa_n g v1 vcp vcn x vdd vss ringamp wi=2 wo={wo}

* feedback switch, closed while amplifying
* 2 um and 4 um: 3.3 kOhm in series with the feedback capacitor is far inside the window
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

* estimated wire loads
* summing node kept short, with the bottom plate of C_AZ; bottom plates include the MIM
* plate to substrate
cw_sum sum vss 9f
cw_bs bs vss 8f
cw_bf bf vss 8f
cw_out out vss 15f
cw_ckc ckc vss 5f

* amplifier inner nodes
* g meets the top plate of C_AZ; vcp carries the separate well of MBP
cw_g g vss 3f
cw_v1 v1 vss 2f
cw_vcp vcp vss 2.5f
cw_vcn vcn vss 1.5f
cw_x x vss 1f
.ends stage3
