ocaqps small-signal gain at 159 kHz, at the code that gives 90 degrees of lag
* The code is set on the drivers' pins with the detector at rest (hold switch open, strobe low), as
* with cal_en low after reset. The gain and lag are read from one AC point at 159 kHz for codes 0, 8,
* 16, 24 and 31, and the post script interpolates the gain at a lag of 90 degrees. alter sets the
* code pins without reloading the circuit, so the five codes are one mismatch draw, one chip.

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 20
vin vin_s 0 dc {vdd/2} ac 1
rin vin_s vin 1k

* CODE PINS, set by the control block
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* DEVICE UNDER TEST, ITS LOOPS CLOSED AND 2 pF ON vout
.include $ROOT/cells/apf_core.spice
.include $ROOT/benches/open_chain.inc
xchain vdda vin vcm x1 x1 x2 x2 z2 z2 vout vc code0 code1 code2 code3 code4 0 open_chain

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdda) v(vin) v(vout) v(vcm) v(x2)
* The bank's code changes only which capacitors hang on vc, so the operating point at code 0 stands
* for all five: a latched or saturated one voids every figure.
op
let dev = abs(v(x2) - v(vcm)) + abs(v(vout) - v(x2))
if dev > 0.15
  echo "gain_ac: operating point away from vcm, vx2 is latched or saturated"
  quit 1
end
let supply = v(vdda)
set supply = $&supply
foreach c 0 8 16 24 31
  let code = $c
  let level0 = $supply*(floor(code/1) - 2*floor(code/2))
  let level1 = $supply*(floor(code/2) - 2*floor(code/4))
  let level2 = $supply*(floor(code/4) - 2*floor(code/8))
  let level3 = $supply*(floor(code/8) - 2*floor(code/16))
  let level4 = $supply*(floor(code/16) - 2*floor(code/32))
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  ac lin 1 159k 159k
  let h = v(vout)/v(vin)
  let h_re = real(h)
  let h_im = imag(h)
  wrdata gain_ac_code$c h_re h_im
end
.endc
.end
