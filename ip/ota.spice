* fully differential Miller OTA

* The common-mode sense inputs are ports of their own, joined to the outputs one
* level up, so that a testbench can open the common-mode loop at the outputs.
.subckt ota inp inn outp outn sensep sensen vocm ib vdd vss

* bias, fed 20 uA into ib
* 8/1 um: 2.5 uA per square, about 0.1 V overdrive, same length as every mirror below
xmbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input stage
* 220 uA tail (x11), sized for the noise of the pair
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=88 l=1 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9
* lvt pair, 30 um2 each for 1.4 mV offset sigma, 0.4 um long for gm per area
xm1p x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.4 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xm1n x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.4 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
* loads driven by the CMFB, lvt for headroom at ss_cold, 32 um2 for matching
xm3p x1p cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm3n x1n cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* output stage
* 0.3 um drivers, 3.7 mS at 315 uA with enough output resistance for 60 dB
xm6p outp x1p vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.3 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
xm6n outn x1n vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.3 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
* sinks, 315 uA from ib, short so that their gm adds to the drivers' (class AB)
xm7p outp g7p vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xm7n outn g7n vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* Couple the sink gates to x1 above 0.5 MHz. The 300 kOhm keeps the recovery from a
* rail within about 1 us, because every large swing of x1 shifts the sink gates.
xrbp ib g7p vss sky130_fd_pr__res_high_po w=0.35 l=300
xrbn ib g7n vss sky130_fd_pr__res_high_po w=0.35 l=300
xcbp x1p g7p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbn x1n g7n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Miller compensation
* 2.1 pF sets the loop crossover near 130 MHz, the 170 Ohm nulling resistor
* cancels the right-half-plane zero. It is 0.51 um long, because Magic's rules
* take 0.08 um off each end of a poly resistor and need 0.35 um of body.
xrzp x1p czp vss sky130_fd_pr__res_high_po w=2.85 l=0.51
xrzn x1n czn vss sky130_fd_pr__res_high_po w=2.85 l=0.51
xccp czp outp sky130_fd_pr__cap_mim_m3_1 w=32.4 l=32.4
xccn czn outn sky130_fd_pr__cap_mim_m3_1 w=32.4 l=32.4

* Sense the output common mode and attenuate it 1:4 towards vocm. The attenuation
* sets the CMFB loop near 13 MHz, the capacitors keep the same ratio at high frequency.
xrsp sensep cm vss sky130_fd_pr__res_high_po w=0.35 l=150
xrsn sensen cm vss sky130_fd_pr__res_high_po w=0.35 l=150
xrsa cm vocm vss sky130_fd_pr__res_high_po w=0.35 l=25
xcsp sensep cm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn sensen cm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsa cm vocm sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

* CMFB amplifier
* 110 uA tail (x5.5), so that at balance the loads carry half the main tail
xmctail ctail ib vss vss sky130_fd_pr__nfet_01v8 w=44 l=1 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
* lvt pair, moderate inversion to leave the tail 0.1 V at ss_cold
xmc1 cmb cm ctail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmc2 cmd vocm ctail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* diode at half the load width, so the loads carry twice its current
xmcd1 cmb cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcd2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Restart from outputs stuck low. det stays near vss while either output is above
* about 0.5 V, otherwise the resistor lifts it and mxp, mxn pull x1 down, which turns
* the drivers on. Outputs stuck high need no help because the CMFB then raises the loads.
xmdp det sensep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn det sensen vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 500 kOhm, 3.6 uA while the detector is off
xrdet vdd det vss sky130_fd_pr__res_high_po w=0.35 l=500
xmxp x1p det vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxn x1n det vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota
