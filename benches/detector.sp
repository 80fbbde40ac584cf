detector: S/H and comparator decision flip against a synthetic output of known lag
.param lag=90 h3=0 per={1/159k}

.include $ROOT/benches/detector.inc

.option klu

.control
set num_threads=1
save v(vdda) v(dec) v(trk_in) v(trk) v(trk_n) v(stb_in) v(xcmp.latch_p) v(xcmp.latch_n)
set failed = 0
set tstop = 4.74u

* BISECTION, PURE SINE THEN THIRD HARMONIC
set pass = 0
foreach harmonic 0 0.01
  alterparam h3 = $harmonic
  if $pass = 0
    set low = 80
    set high = 100
  else
    let low = $flip0 - 1.5
    let high = $flip0 + 1.5
    set low = "$&low"
    set high = "$&high"
  end

  * the decision must read short at the low end and past at the high end
  foreach upper 0 1
    if $upper = 0
      set trial = $low
    else
      set trial = $high
    end
    alterparam lag = $trial
    reset
    tran 1n $tstop 0 2n
    let decision = v(dec)[length(v(dec)) - 1]
    let short = decision gt v(vdda)[0]/2
    if $upper = 0
      if short = 0
        set failed = 1
      end
    else
      if short = 1
        set failed = 1
      end
    end
  end

  set count = 0
  let width = $high - $low
  while width gt 0.02
    if $count ge 12
      set failed = 1
      break
    end
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alterparam lag = $mid
    reset
    tran 1n $tstop 0 2n
    let decision = v(dec)[length(v(dec)) - 1]
    let short = decision gt v(vdda)[0]/2
    if short
      set low = $mid
    else
      set high = $mid
    end
    let width = $high - $low
    let count = $count + 1
    set count = "$&count"
  end
  let flip = ($low + $high)/2
  set flip$pass = "$&flip"
  set pass = 1
end

* SAMPLING DELAYS, ONE DEGREE SHORT OF THE FLIP
alterparam h3 = 0
let trial = $flip0 - 1
set trial = "$&trial"
alterparam lag = $trial
reset
tran 1n $tstop 0 2n
let half = v(vdda)[0]/2
let t_trk = -1
let t_n = -1
let t_p = -1
let t_stb = -1
let t_lat = 1
meas tran t_trk when v(trk_in)=$&half fall=1
meas tran t_n when v(trk)=$&half fall=1
meas tran t_p when v(trk_n)=$&half rise=1
meas tran t_stb when v(stb_in)=$&half rise=1
let latch_low = (v(xcmp.latch_p) + v(xcmp.latch_n) - abs(v(xcmp.latch_p) - v(xcmp.latch_n)))/2
meas tran t_lat when latch_low=$&half fall=1
let t_off = t_n
if t_p gt t_n
  let t_off = t_p
end
let ok = (t_trk gt 0) and (t_n gt 0) and (t_p gt 0) and (t_stb gt 0) and (t_lat lt 1)
if ok = 0
  set failed = 1
end
let open_ns = (t_off - t_trk)*1e9
let decide_ns = (t_lat - t_stb)*1e9
let delay_ns = (open_ns + decide_ns)/2

* RESULTS
if $failed = 0
  echo "flip_lag_deg = $flip0"
  echo "flip_lag_h3_deg = $flip1"
  echo "sample_delay_ns = $&delay_ns"
  echo "hold_open_ns = $&open_ns"
  echo "decision_ns = $&decide_ns"
else
  echo "detector failed: bracket, bisection or measurement did not complete"
end
.endc
