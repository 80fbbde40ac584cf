ocaqps start-up from zero supplies with the input at its DC level
.param fexc=159k amp=0 cal=0 code=16 code_late=16 t_late=1 ramp=10u servo_skew=0
.csparam tstop={ramp + 70u}
* Reset is released at 315 degrees of the first period that ends after the ramp.
.param t_rst={(ceil(ramp*fexc - 0.875) + 0.875)/fexc}

* SUPPLIES
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vccd vccd 0 pwl(0 0 {ramp} {vdd})

* REFERENCES
* The chip's bias reference follows the supply by 1 us, and vcm and the input's DC level by 2 us.
ibias vdda ibias pwl(0 0 {ramp + 1u} 0 {ramp + 2u} 10u)
vcm vcm_src 0 pwl(0 0 {ramp + 2u} 0 {ramp + 4u} {vdd/2})
vindc vin_dc 0 pwl(0 0 {ramp + 2u} 0 {ramp + 4u} {vdd/2})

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
save v(vout) v(vcm)
* A 40 ns step limit moved the settling time by 0.002 us against 20 ns at tt
tran 10n $&tstop 0 40n uic
wrdata wave.txt v(vout) v(vcm)
.endc
.end
