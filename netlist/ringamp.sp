* Actively biased ring amplifier
* wi sets the input inverter and wo the output stage, so each stage scales them to its load.
* w2 sets the second stage and wbn the bias NMOS, which together set the dead zone.
* waz sets the auto-zero NMOS, which balances the charge the auto-zero switch leaves on g.
* g, v1, vcp, vcn and x are brought out so that the schematic stages can carry their wire loads.
.subckt ringamp sum out az az_n en en_n g v1 vcp vcn x vdd vss wi=4 wo=4 w2=1.5 wbn=0.63 waz=0.42

* auto-zero capacitor
* 4 units (200 fF): its kT/C is 157 uV at 85 C in the noise bench
* Top plate on g: the bottom plate's capacitance to the substrate would divide the signal at
* the highest-gain node and couple substrate noise into it, while on sum it only adds a few
* femtofarads to the 400 fF of Cs and Cf.
xcaz0 g sum sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaz1 g sum sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaz2 g sum sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaz3 g sum sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* input inverter
* minimum length keeps v1 fast: longer inverters raised the gain but the loop then
* relaxation-oscillated at every corner
* wi = 4 draws about 110 uA at tt and 25 uA at ss_cold while shorted
xm1n v1 g vss vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xm1p v1 g vdd vdd sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.58*wi} as={0.58*wi} pd={4*wi+0.58} ps={4*wi+0.58}

* auto-zero switch
* low-threshold pair: the trip point sits mid-rail, where a 1.8 V pair barely conducts at ss_cold
* The PMOS is the smallest low-threshold device (0.42 / 0.35) and leaves more charge on g than
* a minimum NMOS takes off when both open, which pulls the rest point low; waz widens the NMOS
* to cancel that where the offset counts most.
xsazn g az v1 vss sky130_fd_pr__nfet_01v8_lvt w={waz} l=0.15 ad={0.29*waz} as={0.29*waz} pd={2*waz+0.58} ps={2*waz+0.58}
xsazp g az_n v1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
* same ratio as the input inverter, so its trip point tracks over corners
* w2 = 1.5 um (0.75 um NMOS): more current through the pair returns vcp and vcn faster after a slew
xm2p vcp v1 vdd vdd sky130_fd_pr__pfet_01v8 w={w2} l=0.15 ad={0.29*w2} as={0.29*w2} pd={2*w2+0.58} ps={2*w2+0.58}
xm2n vcn v1 vss vss sky130_fd_pr__nfet_01v8 w={w2/2} l=0.15 ad={0.145*w2} as={0.145*w2} pd={w2+0.58} ps={w2+0.58}

* back-to-back bias pair between the second-stage drains
* widths follow the second stage, so the drop across the pair stays as it was
* low-threshold PMOS in its own well at vcp: with neither body effect nor a high threshold,
* vcp falls far enough that the output PMOS drives hard with 0.2 V across it at 1.7 V
xmbp x vss vcp vcp sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.83 ps=1.83
* 1 um: with the high-threshold output PMOS, the dead zone no longer needs the 1.5 um that
* left the output NMOS short of drive near 0.3 V at ss_hot; wbn = 0.63 um follows the second stage
xmbn x vdd vcn vss sky130_fd_pr__nfet_01v8 w={wbn} l=1.0 ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}

* output stage held off outside amplification
xsvcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsvcn vcn en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage
* wo = 4 slews stage 1 by 0.6 V within 20 ns at ss_cold, and the NMOS at half width matches its pull
* High-threshold PMOS: it stays off at rest by a wider margin, which leaves room for the shorter
* bias NMOS, and its lower leakage halves the stage gain error at ff.
xm3p out vcp vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
xm3n out vcn vss vss sky130_fd_pr__nfet_01v8 w={wo/2} l=0.15 ad={0.145*wo} as={0.145*wo} pd={wo+0.58} ps={wo+0.58}
.ends ringamp
