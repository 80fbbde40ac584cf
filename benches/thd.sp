ocaqps distortion at 200 mV peak output, with the output's DC level shifted
* A first run fits the gain, and the input is then set for 200 mV peak at the output. The input's DC
* level sits shift/10 from vcm, which moves the output's DC level by shift through the DC gain of 10.
.param fexc=159k amp=20m cal=0 code=16 code_late=16 t_late=1 t_rst={0.875/fexc} shift=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vcm vcm_src 0 {vdd/2}
vindc vin_dc 0 {vdd/2 + shift/10}
ibias vdda ibias 10u

.include $ROOT/rtl/ocaqps_ctrl_cosim.spice
.model ocaqps_ctrl_sim d_cosim simulation="$ROOT/build/cosim/ocaqps_ctrl.so"
.include $ROOT/cells/apf_core.spice
.include $ROOT/cells/ocaqps.spice
.include $ROOT/benches/chain.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(vcm)
let period = 1/159e3
let tstop = 6*period
let tsave = 4*period

* GAIN RUN
tran 5n $&tstop $&tsave 10n
linearize v(vin) v(vout) v(vcm)
let w = 2*pi*159e3
let output = v(vout) - v(vcm)
let output = output - mean(output)
let input = v(vin) - mean(v(vin))
let out_peak = 2*sqrt(mean(output*sin(w*time))^2 + mean(output*cos(w*time))^2)
let in_peak = 2*sqrt(mean(input*sin(w*time))^2 + mean(input*cos(w*time))^2)
if in_peak < 5m or out_peak < in_peak
  echo "thd: dead input or output in the gain run"
  quit 1
end
let amplitude = in_peak*0.2/out_peak
let amplitude_mv = 1e3*amplitude
set amplitude = "$&amplitude"
echo "input_peak_mv = $&amplitude_mv"

* RUN AT 200 MV PEAK
alterparam amp = $amplitude
reset
tran 5n $&tstop $&tsave 10n
wrdata wave.txt v(vin) v(vout) v(vcm)
.endc
.end
