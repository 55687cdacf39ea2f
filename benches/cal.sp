whole calibration and signal-mode cutoff
.include $ROOT/ip/biquad1.spice
.include $ROOT/ip/biquad2.spice
.include $ROOT/ip/channel.spice
.include $ROOT/benches/chip_clock.inc
.include $ROOT/benches/multitone.inc
.param ibias_bench=20u
.param fine=1
.param chop=1

* start-up wait from the supplies reaching their value to the release of rst_n
.param ramp=1u
.param startup_wait=2u
.param release={ramp+startup_wait}

* solver settings, loosened from ngspice's for run time (the reference
* calibration of make refcal runs xtrtol=1 bypass=0 tmax=5n)
.param xtrtol=3
.param bypass=1
.param tmax=10n
.csparam xtrtol={xtrtol}
.csparam bypass={bypass}

* supplies ramp from zero, the channel alone on vdda
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})
ibias ibias 0 pwl(0 0 {ramp} {ibias_bench})

* multi-tone signal, 100 Ohm per side around mid-supply
ecm cm 0 vdda 0 0.5
esigp srcp cm sig 0 0.5
esign srcn cm sig 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* chip clock and controls with real edges
* The clock starts once the supplies are up. Edges during the ramp made the
* simulator back up across controller events, which the Icarus shim reports
* as an error.
vclock clock0 0 pulse(0 {vdd} {ramp+0.5u} 0.1n 0.1n {tchip/2-0.1n} {tchip})
xclockbuf clock0 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
vreset reset0 0 pwl(0 0 {release} 0 {release+1n} {vdd})
xresetbuf reset0 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_1
vchop chop 0 {chop*vdd}
vfine fine 0 {fine*vdd}
vstart start 0 0

* controller in d_cosim, outputs through kit buffers
aadc [clk rst_n start chop fine dbuf] [clk_d rst_d start_d chop_d fine_d d_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [clk_d rst_d start_d chop_d fine_d d_d] [chip_d busy_d en_d c5_d c4_d c3_d c2_d c1_d c0_d done_d oor_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_monitor.vvp"]
adac [chip_d busy_d en_d c5_d c4_d c3_d c2_d c1_d c0_d done_d oor_d] [chip_a busy_a en_a c5_a c4_a c3_a c2_a c1_a c0_a done_a oor_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xbufchip chip_a 0 0 vddd vddd chip sky130_fd_sc_hd__buf_1
xbufbusy busy_a 0 0 vddd vddd busy sky130_fd_sc_hd__buf_1
xbufen en_a 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_1
xbufc0 c0_a 0 0 vddd vddd c0 sky130_fd_sc_hd__buf_1
xbufc1 c1_a 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_1
xbufc2 c2_a 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_1
xbufc3 c3_a 0 0 vddd vddd c3 sky130_fd_sc_hd__buf_1
xbufc4 c4_a 0 0 vddd vddd c4 sky130_fd_sc_hd__buf_1
xbufc5 c5_a 0 0 vddd vddd c5 sky130_fd_sc_hd__buf_1
xbufd d 0 0 vddd vddd dbuf sky130_fd_sc_hd__buf_1
rdone done_a 0 1meg
roor oor_a 0 1meg

* channel with the bench load
xdut inp inn outp outn chip busy cmp_en clk c0 c1 c2 c3 c4 c5 d ibias vdda 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

* run through the calibration (73 chips an estimate, 876 in the default mode),
* settling and a 10 us window
.save v(inp) v(inn) v(outp) v(outn) v(busy) v(d) i(vdda) v(xdut.clkb) v(xdut.xstim.levp) v(xdut.xstim.levn) v(xdut.xbiquad1.xota.tail) v(xdut.xbiquad2.xota_tail)
* A 10 ns step limit in place of 5 ns saves a tenth of the run and moved f-3dB
* by 0.04 % at tt with the same decisions.
.tran 0.5n {release+(15+73*(5+fine)*(1+chop))*tchip+13u} 0 {tmax}

.control
set num_threads=1
* XSPICE sets trtol to 1 in a deck with code models. A trtol of 3 keeps every
* comparator decision equal to the sign of its input at the strobe (the row
* cal_decisions), where 7 did not, and runs 14 % faster than 2. Bypass skips
* devices whose terminals have not moved.
set xtrtol=$&xtrtol
option bypass=$&bypass
run
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let idd = -i(vdda)
let clkb = v(xdut.clkb)
let level = v(xdut.xstim.levp)-v(xdut.xstim.levn)
let tail1 = v(xdut.xbiquad1.xota.tail)
* biquad2 is simulated from its flat extraction, where the tail is xota_tail
let tail2 = v(xdut.xbiquad2.xota_tail)
set wr_singlescale
set wr_vecnames
wrdata cal_waves.txt vin vout busy idd clkb level tail1 tail2 v(d)
.endc
.end
