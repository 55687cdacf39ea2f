* comparator alone, loaded as in the channel, strobed at the chip clock over a slow ramp
.include $ROOT/benches/chip_clock.inc
.param ramp=8m strobes=64
.csparam total={2*strobes}

* supply, mid-supply and controls, the strobe through a clock buffer as in the channel
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vclock clock0 0 pulse(0 {vdd} {tchip/2} 0.1n 0.1n {tchip/2-0.1n} {tchip})
xdrvclock clock0 0 0 vdd vdd clock sky130_fd_sc_hd__buf_4
xclkbuf clock 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
xdrven vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* differential ramp up and back down around mid-supply, one decision a chip
* The way down starts half a chip late, so its decisions fall between those of the way up.
vramp ramp 0 pwl(0 {-ramp} {strobes*tchip} {ramp} {(strobes+0.5)*tchip} {ramp} {(2*strobes+0.5)*tchip} {-ramp})
einp inp cm ramp 0 0.5
einn inn cm ramp 0 -0.5

xcmp inp inn clkb en d vdd 0 cmp
xdload d 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
.nodeset v(d)=0 v(xcmp.d_b)={vdd}
* Tighten reltol for the latch. At the default, steps near 0.1 ns in the regeneration
* made ss_cold decide inputs of 3 mV wrongly, and limiting the step alone cost more.
.option reltol=1e-4
.tran 0.5n {(2*strobes+0.25)*tchip} 0 2n

.control
set num_threads=1
save v(vdd) v(clkb) v(ramp) v(d)
run
let half = v(vdd)[0]/2

* the input at each strobe edge, and the decision it latched half a chip later
let strobe = 1
while strobe <= total
  meas tran input find v(ramp) when v(clkb)=$&half rise=$&strobe
  meas tran decision find v(d) when v(clkb)=$&half fall=$&strobe
  echo "decision $&strobe $&input $&decision"
  let strobe = strobe + 1
end
.endc
