* trim search: the code whose -3 dB frequency lies nearest 2.11 MHz
* A deck that narrows its saved vectors must keep v(vdd) among them, because
* the code levels read it.
* The cutoff falls as the code rises, so six steps of successive approximation
* find the last code above 2.11 MHz, and the nearer of it and the next code wins.
* This first operating point, at code 0, only reads the supply for the code
* levels. Where Newton, gmin and source stepping all fail (thd bench, mismatch
* sample 3 at tt) ngspice falls back to a transient operating point, whose
* supply is exact, and every analysis below solves its own operating point.
op
let supply = v(vdd)
set supply_level = "$&supply"
set trim_code = 0
set trim_miss = 1e12
set prefix = 0
set bit = 32
set step = 1
repeat 8
  let candidate = $prefix + $bit
  if $step > 6
    let candidate = $prefix + $step - 7
  end
  set code = "$&candidate"
  if $code < 64
    .include $ROOT/benches/set_code.inc
    ac dec 40 10k 10meg
    let response = db(v(outp)-v(outn))
    let target = response[0] - 3.0103
    meas ac f3db when response=$&target fall=1
    let miss = abs(f3db - 2.11e6)
    echo "info: code $code f-3dB $&f3db Hz"
    if miss < $trim_miss
      set trim_miss = "$&miss"
      set trim_code = $code
    end
    set above = 0
    if f3db > 2.11e6
      set above = 1
    end
    destroy
    if $step <= 6
      if $above = 1
        set prefix = $code
      end
    end
  end
  let nextbit = floor($bit/2)
  set bit = "$&nextbit"
  let nextstep = $step + 1
  set step = "$&nextstep"
end
echo "trim_code = $trim_code"

* set the trimmed code
set code = $trim_code
.include $ROOT/benches/set_code.inc
