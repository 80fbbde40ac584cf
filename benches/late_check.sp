ocaqps late references with the excitation on, up to the end of the first check frame
.param fexc=159k amp=20m cal=1 code=16 code_late=16 t_late=1 ramp=10u servo_skew=0
* Reset is released at 315 degrees of the first period that ends after the ramp.
.param t_rst={(ceil(ramp*fexc - 0.875) + 0.875)/fexc}

* SUPPLIES
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vccd vccd 0 pwl(0 0 {ramp} {vdd})

* REFERENCES
* vcm and the input's DC level arrive 10 us after the supply, from 20 to 22 us, with the excitation
* running from the start.
ibias vdda ibias pwl(0 0 {ramp + 1u} 0 {ramp + 2u} 10u)
vcm vcm_src 0 pwl(0 0 {ramp + 10u} 0 {ramp + 12u} {vdd/2})
vindc vin_dc 0 pwl(0 0 {ramp + 10u} 0 {ramp + 12u} {vdd/2})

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
set numdgt=15
save v(vout) v(vcm) v(xdut.servo_fast) v(xdut.c4)
let tstop = 75u
* A 40 ns step limit moved the frame figures by under 0.05 mV against 20 ns at tt
tran 10n $&tstop 0 40n uic
wrdata wave.txt v(vout) v(vcm) v(xdut.servo_fast) v(xdut.c4)
.endc
.end
