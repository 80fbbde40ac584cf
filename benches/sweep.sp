ocaqps lag at the ends of the capacitor code range
* The bank takes code 0 at period 2. The servo runs fast until about period 7, and its lead at 159 kHz
* would move the lag, so periods 9 to 11 are fitted. The pins then step to 31, the bank takes it at
* period 12, and periods 14 to 16 are fitted.
.param fexc=159k amp=20m cal=0 code=0 code_late=31 t_late={11.5/fexc} t_rst={0.875/fexc} servo_skew=0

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
let tsave = 8.5*period
* A 40 ns step limit moved both lags by under 0.01 degree against 10 ns at tt
tran 5n $&tstop $&tsave 40n
wrdata wave.txt v(vin) v(vout) v(vcm)
.endc
.end
