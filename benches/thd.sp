ocaqps distortion at 200 mV peak output, with the output's DC level shifted
* One transient, since the co-simulated logic does not survive an ngspice reset. The DC servo runs
* fast for the first 8 periods. Periods 10 to 12 at 20 mV then give the gain, the input is set for
* 200 mV peak at the output, and the last two of periods 12 to 16 are fitted.
* The servo removes any DC shift at the input, so shift moves the output's DC level through the
* servo's own sense pair instead: servo_skew widens its vout-side device, which holds vout off vcm as
* a pair offset does (the shift reached is printed as offset_mv).
.param fexc=159k amp=20m cal=0 code=16 code_late=16 t_late=1 t_rst={0.875/fexc} shift=0
* In weak inversion a width ratio r offsets the pair by n UT ln r; n UT is taken as 30 mV and the
* shift reached is measured.
.param servo_skew={exp(shift/30m) - 1}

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
save v(vin) v(vout) v(vcm)
let period = 1/159e3
let tstop = 16*period
let t_from = 10*period
let t_to = 12*period
let w = 2*pi*159e3

* GAIN AT 20 MV
stop when time = $&t_to
tran 5n $&tstop 0 10n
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
  echo "thd: dead input or output in the gain periods"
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
wrdata wave.txt v(vin) v(vout) v(vcm)
.endc
.end
