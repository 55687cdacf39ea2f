* open fixture: the channel's blocks with every amplifier loop brought out

* supply, bias and a held signal source
vdd vdd 0 {vdd}
ibias ibias 0 dc 20u
xbias ibias ib1 ib2 vocm vdd 0 bias
vcm cm 0 {vdd/2}
rsrcp cm inp 100
rsrcn cm inn 100

* code from the parameter, calibration idle, all through kit buffers
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vdd*floor(code/32)}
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
xclkbuf clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4

* the channel's blocks, each amplifier opened at its inputs and at its outputs
xstim inp inn sp sn x1p x1n chip busy clkb vdd 0 stim
xbiquad1 sp sn x1p x1n mid1p mid1n drive1p drive1n sum1p sum1n g1p g1n c0 c1 c2 c3 c4 c5 vocm ib1 vdd 0 biquad1
xbiquad2 mid1p mid1n x2p x2n outp outn drive2p drive2n sum2p sum2n g2p g2n c0 c1 c2 c3 c4 c5 vocm ib2 vdd 0 biquad2
xcmp outp outn clkb cmp_en d vdd 0 cmp
xdload d 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
cloadp outp 0 2p
cloadn outn 0 2p
.nodeset v(d)=0 v(xcmp.d_b)={vdd}

* differential probes between summing node and amplifier input, anti-phase
vd1p g1p sum1p dc 0 ac {dv1}
vd1n g1n sum1n dc 0 ac {dv1} 180
id1p 0 g1p dc 0 ac {di1}
id1n 0 g1n dc 0 ac {di1} 180
vd2p g2p sum2p dc 0 ac {dv2}
vd2n g2n sum2n dc 0 ac {dv2} 180
id2p 0 g2p dc 0 ac {di2}
id2n 0 g2n dc 0 ac {di2} 180

* common-mode probes between output stage and network, in phase
vc1p mid1p drive1p dc 0 ac {cv1}
vc1n mid1n drive1n dc 0 ac {cv1}
ic1p 0 mid1p dc 0 ac {ci1}
ic1n 0 mid1n dc 0 ac {ci1}
vc2p outp drive2p dc 0 ac {cv2}
vc2n outn drive2n dc 0 ac {cv2}
ic2p 0 outp dc 0 ac {ci2}
ic2n 0 outn dc 0 ac {ci2}
