ocaqps gain and untrimmed lag at 159 kHz
* The DC servo runs fast for the first 8 periods, so the fit takes periods 10 to 12 in its slow mode.
.param fexc=159k amp=20m cal=0 code=16 code_late=16 t_late=1 t_rst={0.875/fexc} servo_skew=0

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
let tstop = 12*period
let tsave = 9*period
* A 40 ns step limit moved the fit by under 0.001 dB and 0.01 degree against 10 ns, at tt,
* and took the run from 86 s to 36 s with KLU
tran 5n $&tstop $&tsave 40n
wrdata wave.txt v(vin) v(vout) v(vcm)
.endc
.end
