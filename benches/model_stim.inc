* stimulus alone: levels and resistance into X while busy, input mux in signal mode
.include $ROOT/benches/chip_clock.inc
.param step=10m
.csparam period={tchip}
.csparam step={step}

* supply and mid-supply
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* controls through kit buffers, the clock through a clock buffer as in the channel
* chip falls between the second and third clock edges, so the retiming flip-flop
* holds it high for two chips and then low.
vbusy busy0 0 dc {vdd}
vchip chip0 0 pwl(0 {vdd} {2*tchip} {vdd} {2*tchip+0.1n} 0)
vclock clock0 0 pulse(0 {vdd} {tchip/2} 0.1n 0.1n {tchip/2-0.1n} {tchip})
xdrvbusy busy0 0 0 vdd vdd busy sky130_fd_sc_hd__buf_1
xdrvchip chip0 0 0 vdd vdd chip sky130_fd_sc_hd__buf_1
xdrvclock clock0 0 0 vdd vdd clock sky130_fd_sc_hd__buf_4
xclkbuf clock 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4

* inputs and X held at mid-supply, X stepped in anti-phase late in the run
vinp inp cm dc 0
vinn inn cm dc 0
vsp sp cm dc 0 ac 1
vsn sn cm dc 0 ac 1 180
vxp xp cm pwl(0 0 {3.6*tchip} 0 {3.6*tchip+1n} {step})
vxn xn cm pwl(0 0 {3.6*tchip} 0 {3.6*tchip+1n} {-step})

xstim inp inn sp sn xp xn chip busy clkb vdd 0 stim
.tran 0.5n {4.5*tchip} 0 5n

.control
set num_threads=1
save v(vdd) i(vxp) i(vxn) i(vsp) i(vsn)

* current out of the stimulus into X, per side, with chip high, chip low and X stepped
run
let current = (i(vxp)-i(vxn))/2
let when = 2.25*period
meas tran high find current at=$&when
let when = 3.25*period
meas tran low find current at=$&when
let when = 4.25*period
meas tran stepped find current at=$&when
echo "stim_current_high = $&high"
echo "stim_current_low = $&low"
echo "stim_current_stepped = $&stepped"
echo "stim_step = $&step"

* current through the mux, per side, in signal mode
alter vbusy dc=0
ac lin 1 1k 1k
let mux = real((i(vsn)-i(vsp))/2)
echo "mux_current = $&mux"
.endc
