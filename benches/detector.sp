detector: S/H and comparator decision flip against a synthetic output of known lag
.param lag=90 h3=0 per={1/159k}

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 20

* SYNTHETIC OUTPUT
* 200 mV fundamental lagging by lag, plus a third harmonic in quadrature scaled by h3
vfund s1 vcm sin(0 0.2 159k 0 0 {-lag})
vharm s2 s1 sin(0 {0.2*h3} 477k 0 0 {90-3*lag})
rsrc s2 vout 200
cload vout 0 2p

* LOGIC OUTPUTS
* 50% points sit exactly on the 0, 90 and 270 degree edges
vtrk trks 0 pulse(0 {vdd} 0 0.5n 0.5n {per/4-0.75n} {per})
rtrk trks trk_in 1k
vstb stbs 0 pulse(0 {vdd} {3*per/4-0.25n} 0.5n 0.5n {per/4-0.5n} {per})
rstb stbs stb_in 1k
ibias vdda ib dc 5u
rbias vdda ib 5meg

* DEVICE UNDER TEST
xdrv vccd 0 0 0 0 0 0 trk_in stb_in c0 c1 c2 c3 c4 c0_n c1_n c2_n c3_n c4_n trk trk_n strobe drivers
xsh vdda 0 vout hold trk trk_n sample_hold
xcmp vdda 0 hold vout strobe ib dec comparator
cwhold hold 0 5f $ wire
cwdec dec 0 5f $ wire and logic input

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
