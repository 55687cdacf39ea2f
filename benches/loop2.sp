loop gain of the biquad2 amplifier
.include $ROOT/ip/biquad1.spice
.include $ROOT/ip/biquad2.spice
.param code=0
.param dv1=0 di1=0 cv1=0 ci1=0 dv2=0 di2=0 cv2=0 ci2=0
.include $ROOT/benches/fixture_open.inc

.control
set num_threads=1
op
let cmerror = abs((v(outp)+v(outn))/2-v(vocm))
echo "info: output common-mode error $&cmerror V"

* open both loops of the second amplifier, driven by biquad1 and loaded by the comparator
set pm_least = 360
set k = 2
.include $ROOT/benches/loop_measure.inc
echo "pm_min_deg = $pm_least"
.endc
.end
