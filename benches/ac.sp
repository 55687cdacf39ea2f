channel gain and biquad2 shape
.include $ROOT/ip/biquad1.spice
.include $ROOT/ip/biquad2.spice
.include $ROOT/ip/channel.spice
.include $ROOT/benches/fixture_static.inc
.param ibias_bench=20u

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xdut.mid1p) v(xdut.mid1n)
.include $ROOT/benches/trim_search.inc

* DC gain at the trimmed code
ac dec 40 1k 10meg
let response = db(v(outp)-v(outn))
let gain = response[0]
echo "gain_db = $&gain"
destroy

* biquad2 pole frequency and Q at both ends and the middle of the code
foreach code 0 26 63
  .include $ROOT/benches/set_code.inc
  ac dec 200 100k 10meg
  let shape = -(v(outp)-v(outn))/(v(xdut.mid1p)-v(xdut.mid1n))
  let phase = cph(shape)
  meas ac f0 when phase=-1.5707963 fall=1
  let magnitude = mag(shape)
  meas ac peak find magnitude at=$&f0
  let q = peak/magnitude[0]
  let f0mhz = f0/1e6
  echo "biquad2_f0_mhz_code$code = $&f0mhz"
  echo "biquad2_q_code$code = $&q"
  destroy
end
.endc
.end
