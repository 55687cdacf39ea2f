* static fixture: channel in signal mode, fixed code

* supply and bias
vdd vdd 0 {vdd}
ibias ibias 0 dc {ibias_bench}

* differential source, 100 Ohm per side around mid-supply
vcm cm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esigp srcp cm sig 0 0.5
esign srcn cm sig 0 -0.5
rsrcp srcp inp 100 noisy=0
rsrcn srcn inn 100 noisy=0

* controls through kit buffers, calibration idle
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
xdrv0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xdrv1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xdrv2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xdrv3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xdrv4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xdrv5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xdrvchip 0 0 0 vdd vdd chip sky130_fd_sc_hd__buf_1
xdrvbusy 0 0 0 vdd vdd busy sky130_fd_sc_hd__buf_1
xdrven 0 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_1
xdrvclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

xdut inp inn outp outn chip busy cmp_en clk c0 c1 c2 c3 c4 c5 d ibias vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p
xdload d 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1

* Start Newton near the operating point. From all nodes at zero the amplifiers'
* CMFB (cmb) and tail nodes keep Newton from converging, and the gmin or source
* stepping that follows left the comparator's hold latch at its symmetric point
* (d = d_b, 0.68 V at ss_cold). The CMFB and tail guesses follow the supply
* through the three corners. biquad2's inner nodes are left out, because its
* extraction names them otherwise, so at tt its amplifier still takes gmin or
* source stepping, which reaches the same analog operating point.
.nodeset v(d)=0 v(xdut.xcmp.d_b)={vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.mid1p)={vdd/2} v(xdut.mid1n)={vdd/2}
.nodeset v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.sum1p)={vdd/2} v(xdut.sum1n)={vdd/2}
.nodeset v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2} v(xdut.sum2p)={vdd/2} v(xdut.sum2n)={vdd/2}
.nodeset v(xdut.xbiquad1.xota.cmb)={0.65+1.46*(vdd-1.8)} v(xdut.xbiquad1.xota.tail)={0.30+0.70*(vdd-1.8)}

* Pull d down weakly, so that the comparator's hold latch does not rest at its
* symmetric point, drawing crossover current in its gates, wherever the
* operating point still needs gmin or source stepping. No row reads the latch
* here: this is a bench aid.
rdpull d 0 10meg
