* differential loop gain of each amplifier inside its biquad, at three codes
.param code=0
.param dv1=0 di1=0 cv1=0 ci1=0 dv2=0 di2=0 cv2=0 ci2=0
.include $ROOT/benches/fixture_open.inc

.control
set num_threads=1
set wr_singlescale
* Go straight to source stepping. On the opened fixture direct iteration fails at
* every operating point and gmin stepping often does, at a cost of about 1.5 s each.
option gminsteps=0
save v(vdd) v(g1p) v(g1n) v(g2p) v(g2n) i(vd1p) i(vd1n) i(vd2p) i(vd2n)
op
let supply = v(vdd)
set supply_level = "$&supply"

* Tian: a voltage injection, then a current injection, between sum node and amplifier input
* The probes and the code are set by alter, because alterparam would need a reset,
* which reads the whole deck again.
foreach code 0 26 63
  .include $ROOT/benches/set_code.inc
  foreach k 1 2
    alter vd{$k}p acmag=1
    alter vd{$k}n acmag=1
    ac dec 20 1k 3g
    let vv = (v(g{$k}p)-v(g{$k}n))/2
    let iv = (i(vd{$k}p)-i(vd{$k}n))/2
    set first = $curplot
    alter vd{$k}p acmag=0
    alter vd{$k}n acmag=0
    alter id{$k}p acmag=1
    alter id{$k}n acmag=1
    ac dec 20 1k 3g
    let vi = (v(g{$k}p)-v(g{$k}n))/2
    let ii = (i(vd{$k}p)-i(vd{$k}n))/2
    alter id{$k}p acmag=0
    alter id{$k}n acmag=0
    let loop = -1/(1-1/(2*({$first}.iv*vi-{$first}.vv*ii)+{$first}.vv+ii))
    wrdata loop{$k}_code{$code}.txt loop
    echo "loop $k $code written"
    destroy all
  end
end
.endc
