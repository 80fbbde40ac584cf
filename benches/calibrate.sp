ocaqps start-up calibration from reset release to the trimmed lag
* Reset is released at 315 degrees with cal_en high. The synchroniser lets the sequencer go at the
* 0 degree edge of period 2. It settles six periods at code 16, runs the two check frames and six
* search frames of two periods each, and raises cal_done at period 24. The record runs from period 4
* to period 28, and periods 26 and 27 are fitted.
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
save v(vin) v(vout) v(vcm) v(cal_done) v(cal_err) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4)
let period = 1/159e3
let tstop = 28*period
let tsave = 4*period
tran 5n $&tstop $&tsave 10n
wrdata wave.txt v(vin) v(vout) v(vcm) v(cal_done) v(cal_err) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4)
.endc
.end
