* channel response in signal mode at three codes
.param ibias_bench=20u
.include $ROOT/benches/fixture_static.inc

.control
set num_threads=1
set wr_singlescale
* Go straight to source stepping. Gmin stepping fails on the whole channel at
* ss_cold, and the retries tripled the run time.
option gminsteps=0
save v(vdd) v(outp) v(outn)
op
let supply = v(vdd)
set supply_level = "$&supply"

foreach code 0 26 63
  .include $ROOT/benches/set_code.inc
  ac dec 50 1k 10meg
  let response = v(outp)-v(outn)
  wrdata response_code{$code}.txt response
  echo "response $code written"
  destroy all
end
.endc
