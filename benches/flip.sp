detector flip point over mismatch, bracketed at 88.5 and 91.5 degrees
.param lag=90 h3=0 per={1/159k}

.include $ROOT/benches/detector.inc

.option klu

.control
set num_threads=1
save v(vdda) v(dec)
set failed = 0
set tstop = 4.74u

* BRACKET
* A flip outside 88.5 to 91.5 degrees leaves the decision the same at both ends and gives no figure.
set low = 88.5
set high = 91.5
foreach trial $low $high
  alterparam lag = $trial
  reset
  tran 1n $tstop 0 2n
  let short = v(dec)[length(v(dec)) - 1] gt v(vdda)[0]/2
  if $trial = $low
    set short_low = "$&short"
  else
    set short_high = "$&short"
  end
end
if $short_low = 0 or $short_high = 1
  set failed = 1
end

* BISECTION TO 0.2 DEGREE
set count = 0
let width = $high - $low
while width gt 0.2
  if $failed = 1
    break
  end
  if $count ge 8
    set failed = 1
    break
  end
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam lag = $mid
  reset
  tran 1n $tstop 0 2n
  let short = v(dec)[length(v(dec)) - 1] gt v(vdda)[0]/2
  if short
    set low = $mid
  else
    set high = $mid
  end
  let width = $high - $low
  let count = $count + 1
  set count = "$&count"
end

if $failed = 0
  let flip = ($low + $high)/2
  echo "flip_lag_deg = $&flip"
else
  echo "flip: the decision did not flip between 88.5 and 91.5 degrees, or the bisection did not finish"
end
.endc
.end
