* biquad2 drawn against its schematic, side by side on one source

* supply, bias and a differential source, 100 Ohm per side around mid-supply
vdd vdd 0 {vdd}
ibias ibias 0 dc 20u
xbias ibias ib1 ib2 vocm vdd 0 bias
vcm cm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esigp srcp cm sig 0 0.5
esign srcn cm sig 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* code through kit buffers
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

* the two cores, loops closed, each loaded by 2 pF per side
xdrawn inp inn xdp xdn outdp outdn outdp outdn sumdp sumdn sumdp sumdn c0 c1 c2 c3 c4 c5 vocm ib1 vdd 0 biquad2
xschematic inp inn xsp xsn outsp outsn outsp outsn sumsp sumsn sumsp sumsn c0 c1 c2 c3 c4 c5 vocm ib2 vdd 0 biquad2_schematic
cloaddp outdp 0 2p
cloaddn outdn 0 2p
cloadsp outsp 0 2p
cloadsn outsn 0 2p

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(outdp) v(outdn) v(outsp) v(outsn)
op
let supply = v(vdd)
set supply_level = "$&supply"

* pole frequency and Q of both cores at both ends of the code and at the nominal code
foreach code 0 26 63
  .include $ROOT/benches/set_code.inc
  ac dec 200 100k 10meg
  let input = v(inp)-v(inn)
  let drawn = -(v(outdp)-v(outdn))/input
  let schematic = -(v(outsp)-v(outsn))/input
  let phase_drawn = cph(drawn)
  let phase_schematic = cph(schematic)
  meas ac f0_drawn when phase_drawn=-1.5707963 fall=1
  meas ac f0_schematic when phase_schematic=-1.5707963 fall=1
  let magnitude_drawn = mag(drawn)
  let magnitude_schematic = mag(schematic)
  meas ac peak_drawn find magnitude_drawn at=$&f0_drawn
  meas ac peak_schematic find magnitude_schematic at=$&f0_schematic
  let q_drawn = peak_drawn/magnitude_drawn[0]
  let q_schematic = peak_schematic/magnitude_schematic[0]
  let f0_drawn_mhz = f0_drawn/1e6
  let f0_schematic_mhz = f0_schematic/1e6
  let f0_shift = 100*(f0_drawn/f0_schematic-1)
  let q_shift = 100*(q_drawn/q_schematic-1)
  echo "f0_drawn_mhz_code$code = $&f0_drawn_mhz"
  echo "f0_schematic_mhz_code$code = $&f0_schematic_mhz"
  echo "q_drawn_code$code = $&q_drawn"
  echo "q_schematic_code$code = $&q_schematic"
  echo "f0_shift_pct_code$code = $&f0_shift"
  echo "q_shift_pct_code$code = $&q_shift"
  destroy
end
.endc
