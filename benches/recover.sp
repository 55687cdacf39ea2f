recovery of the amplifiers from outputs held at a rail
.include $ROOT/ip/biquad1.spice
.include $ROOT/ip/biquad2.spice
.param dv1=0 di1=0 cv1=0 ci1=0 dv2=0 di2=0 cv2=0 ci2=0 code=26
.include $ROOT/benches/fixture_open.inc
.param rail=1 holding=1

* hold every amplifier output at one rail for the first 200 ns
vrail railnode 0 {rail*vdd}
vhold hold 0 pwl(0 {holding} 200n {holding} 201n 0)
shold1p mid1p railnode hold 0 holdswitch
shold1n mid1n railnode hold 0 holdswitch
shold2p outp railnode hold 0 holdswitch
shold2n outn railnode hold 0 holdswitch
.model holdswitch sw vt=0.5 ron=1 roff=1e12

.control
set num_threads=1

* operating point with nothing held, the state to recover to
alterparam holding=0
reset
op
let cm2 = (v(outp)+v(outn))/2-v(vocm)
let cm1 = (v(mid1p)+v(mid1n))/2-v(vocm)
let dm2 = v(outp)-v(outn)
let dm1 = v(mid1p)-v(mid1n)
set cm1_normal = "$&cm1"
set cm2_normal = "$&cm2"
set dm1_normal = "$&dm1"
set dm2_normal = "$&dm2"
echo "info: normal common-mode errors $cm1_normal and $cm2_normal V"
alterparam holding=1

foreach level 1 0
  alterparam rail=$level
  reset
  tran 1n 6u 0 5n
  let start = v(outp)
  meas tran held find v(outp) at=150n
  let cm2 = (v(outp)+v(outn))/2-v(vocm)
  let cm1 = (v(mid1p)+v(mid1n))/2-v(vocm)
  let dm2 = v(outp)-v(outn)
  let dm1 = v(mid1p)-v(mid1n)
  let worst = abs(cm1-$cm1_normal)+abs(cm2-$cm2_normal)+abs(dm1-$dm1_normal)+abs(dm2-$dm2_normal)
  meas tran settled when worst=0.02 fall=last
  let recovery = (settled-200n)*1e6
  echo "held_v_rail$level = $&held"
  echo "recover_us = $&recovery"
end
.endc
.end
