channel distortion at 200 kHz
.include $ROOT/ip/biquad1.spice
.include $ROOT/ip/biquad2.spice
.include $ROOT/ip/channel.spice
.include $ROOT/benches/fixture_static.inc
.param ibias_bench=20u

.control
set num_threads=1
set fourgridsize=1024
save v(vdd) v(outp) v(outn)
.include $ROOT/benches/trim_search.inc

* 600 mVpp differential at the output, unit gain
alter @vsig[sin] = [ 0 0.3 200k ]
* A 4 ns step gives the same THD as 2 ns within 0.001 dB at every corner.
tran 4n 15u 0 4n
let output = v(outp)-v(outn)
meas tran swing pp output from=10u to=15u
fourier 200k output
let thd = 20*log10(thd11/100)
echo "thd_dbc = $&thd"
.endc
.end
