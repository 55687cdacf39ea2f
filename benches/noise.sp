channel input-referred noise
.include $ROOT/ip/biquad1.spice
.include $ROOT/ip/biquad2.spice
.include $ROOT/ip/channel.spice
.include $ROOT/benches/fixture_static.inc
.param ibias_bench=20u

* one poly resistor alone, for the 4kTR check
irtest 0 rtest dc 1u ac 1
xrtest rtest 0 0 sky130_fd_pr__res_high_po w=1.41 l=85.6

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

* noise referred to the differential input, 10 kHz to 2.11 MHz
* The trailing 1 keeps each device's integrated contribution in noise2.
noise v(outp,outn) vsig dec 50 10k 2.11meg 1
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"

* resistor noise against 4kTR at the run's temperature
op
let resistance = v(rtest)/1u
set resistance_ohm = "$&resistance"
noise v(rtest) irtest lin 3 100k 300k
setplot noise3
let expected = sqrt(4*1.380649e-23*($temp+273.15)*$resistance_ohm)
let ratio = onoise_spectrum[1]/expected
echo "res_noise_ratio = $&ratio"

* device contributions for benches/noise_post.py
setplot noise2
set filetype=ascii
write noise_devices.raw
.endc
.end
