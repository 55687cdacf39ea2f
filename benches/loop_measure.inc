* loop gain of amplifier k, differential and common mode (Tian)
* The caller sets k, and pm_least to a large value. pm_least keeps the least margin seen.
foreach kind 1 2
  if $kind = 1
    set mode = dm
    set source = d
    set plus = g{$k}p
    set minus = g{$k}n
    set sign = -1
  else
    set mode = cm
    set source = c
    if $k = 1
      set plus = mid1p
      set minus = mid1n
    else
      set plus = outp
      set minus = outn
    end
    set sign = 1
  end
  alterparam {$source}v$k=1
  reset
  ac dec 40 1k 10g
  let vv = (v($plus)+$sign*v($minus))/2
  let iv = (i(v{$source}{$k}p)+$sign*i(v{$source}{$k}n))/2
  set first = $curplot
  alterparam {$source}v$k=0
  alterparam {$source}i$k=1
  reset
  ac dec 40 1k 10g
  let vi = (v($plus)+$sign*v($minus))/2
  let ii = (i(v{$source}{$k}p)+$sign*i(v{$source}{$k}n))/2
  alterparam {$source}i$k=0
  let tl = -1/(1-1/(2*({$first}.iv*vi-{$first}.vv*ii)+{$first}.vv+ii))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let f = real(frequency)

  * find the downward 0 dB crossings, keep the first and the least margin
  let np = length(tdb)
  let ugf = 0
  let pm = 0
  let ncross = 0
  let j = 1
  while j < np
    if (tdb[j-1] ge 0) & (tdb[j] lt 0)
      let a = tdb[j-1]/(tdb[j-1]-tdb[j])
      let pmj = 180 + tph[j-1] + a*(tph[j]-tph[j-1])
      while pmj gt 180
        let pmj = pmj - 360
      end
      while pmj le -180
        let pmj = pmj + 360
      end
      if ncross = 0
        let ugf = f[j-1]*(f[j]/f[j-1])^a
        let pm = pmj
      end
      if pmj lt pm
        let pm = pmj
      end
      let ncross = ncross + 1
    end
    let j = j + 1
  end
  if ncross gt 1
    echo "info: $mode$k crosses 0 dB downwards $&ncross times, pm is the least margin"
  end
  if abs(tph[0]) gt 90
    echo "info: $mode$k is not negative feedback at 1 kHz, pm set to 0"
    let pm = 0
  end

  * report
  let ugfm = ugf/1e6
  let t0 = tdb[0]
  echo "pm_{$mode}{$k}_deg = $&pm"
  if pm lt $pm_least
    set pm_least = "$&pm"
  end
  echo "ugf_{$mode}{$k}_mhz = $&ugfm"
  echo "info: $mode$k loop gain at 1 kHz $&t0 dB"
end
