* calibration stimulus

.subckt stim inp inn sp sn xp xn chip busy clk vdd vss

* retime chip on the strobe edge
xretime clk chip vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_2
xqinv q vss vss vdd vdd qb sky130_fd_sc_hd__inv_2
xbusyinv busy vss vss vdd vdd busyb sky130_fd_sc_hd__inv_2

* level selects, both low unless busy
* nand2_4 drives the two 20 um pfet gates of each select, about 0.15 pF, so the
* stimulus switches within 1 ns of the strobe at ss_cold
xhighnand q busy vss vss vdd vdd highb sky130_fd_sc_hd__nand2_4
xlownand qb busy vss vss vdd vdd lowb sky130_fd_sc_hd__nand2_4
xhighinv highb vss vss vdd vdd high sky130_fd_sc_hd__inv_2
xlowinv lowb vss vss vdd vdd low sky130_fd_sc_hd__inv_2

* signal input mux, open while busy
* 40 um lvt pair: 63 Ohm at tt, 225 Ohm at ss_cold (model bench), against 20 kOhm of R1
xmuxpn inp busyb sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmuxpp inp busy sp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmuxnn inn busyb sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmuxnp inn busy sn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* reference ladder, 10.8 kOhm for 0.3 mW at 1.8 V
* taps at 0.611 and 0.389 of the supply, 1.867 kOhm between them
xheader top busyb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrtop top vhigh vss sky130_fd_pr__res_high_po w=1.41 l=17.03
xrmid vhigh vlow vss sky130_fd_pr__res_high_po w=1.41 l=9.21
xrbot vlow bottom vss sky130_fd_pr__res_high_po w=1.41 l=17.03
xfooter bottom busy vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* level switches, about 100 Ohm at tt
xphn vhigh high levp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xphp vhigh highb levp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpln vlow low levp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplp vlow lowb levp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnhn vhigh low levn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnhp vhigh lowb levn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnln vlow high levn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnlp vlow highb levn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* series resistors into X
* 18.82 kOhm, so that ladder, switch and resistor make R1 in the differential mode
xrsp levp xp vss sky130_fd_pr__res_high_po w=1.41 l=80.5
xrsn levn xn vss sky130_fd_pr__res_high_po w=1.41 l=80.5

.ends stim
