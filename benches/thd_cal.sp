ocaqps distortion at 200 mV peak output after calibration, with the detector at rest
* The calibration of the calibrate testbench raises cal_done at period 24, and the detector then
* rests at the code nearest 90 degrees. Periods 25 to 27 at 20 mV give the gain, the input is set for
* 200 mV peak at the output, and the last two of periods 27 to 31 are fitted.
.param fexc=159k amp=20m cal=1 code=16 code_late=16 t_late=1 t_rst={0.875/fexc} servo_skew=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vcm vcm_src 0 {vdd/2}
vindc vin_dc 0 {vdd/2}
ibias vdda ibias 10u

.include $ROOT/rtl/ocaqps_ctrl_cosim.spice
.model ocaqps_ctrl_sim d_cosim simulation="$ROOT/build/cosim/ocaqps_ctrl.so"
.include $ROOT/cells/apf_core.spice
.include $ROOT/cells/ocaqps.spice
.include $ROOT/benches/chain.inc

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Fifteen digits, since steps a femtosecond apart print alike with the default nine
set numdgt=15
save v(vin) v(vout) v(vcm) v(cal_done) v(cal_err) v(xdut.trk) v(xdut.strobe) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4)
let period = 1/159e3
let tstop = 31*period
let tsave = 24*period
let t_from = 25*period
let t_to = 27*period
let w = 2*pi*159e3

* GAIN AT 20 MV
stop when time = $&t_to
* A 40 ns step limit moved the THD by 0.0002 points and the peak by 0.02 mV against 10 ns at tt,
* with the same code, and took the run from 274 s to 163 s
tran 5n $&tstop $&tsave 40n
let output = v(vout) - v(vcm)
let out_sin = output*sin(w*time)
let out_cos = output*cos(w*time)
let in_sin = v(vin)*sin(w*time)
let in_cos = v(vin)*cos(w*time)
meas tran out_s integ out_sin from=$&t_from to=$&t_to
meas tran out_c integ out_cos from=$&t_from to=$&t_to
meas tran in_s integ in_sin from=$&t_from to=$&t_to
meas tran in_c integ in_cos from=$&t_from to=$&t_to
let out_peak = 2*sqrt(out_s^2 + out_c^2)/(t_to - t_from)
let in_peak = 2*sqrt(in_s^2 + in_c^2)/(t_to - t_from)
if in_peak < 5m or out_peak < in_peak
  echo "thd_cal: dead input or output in the gain periods"
  quit 1
end

* 200 MV PEAK AT THE OUTPUT
* The step falls on a zero of the sine, so the input stays continuous.
let amplitude = in_peak*0.2/out_peak
let amplitude_mv = 1e3*amplitude
echo "input_peak_mv = $&amplitude_mv"
alter @vsig[sin] = [ 0 $&amplitude 159k ]
delete all
resume
wrdata wave.txt v(vin) v(vout) v(vcm) v(cal_done) v(cal_err) v(xdut.trk) v(xdut.strobe) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4)
.endc
.end
