ocaqps start-up from a supply ramp with the input at its DC level
.param fexc=159k amp=0 cal=0 code=16 code_late=16 t_late=1

* SUPPLIES
* The ramp starts every node at zero (uic), away from the operating point.
vdda vdda 0 pwl(0 0 10u {vdd})
vccd vccd 0 pwl(0 0 10u {vdd})
bcm vcm_src 0 v = 0.5*v(vdda)
bindc vin_dc 0 v = 0.5*v(vdda)

.include $ROOT/rtl/ocaqps_ctrl_cosim.spice
.model ocaqps_ctrl_sim d_cosim simulation="$ROOT/build/cosim/ocaqps_ctrl.so"
.include $ROOT/cells/apf_core.spice
.include $ROOT/cells/ocaqps.spice
.include $ROOT/benches/chain.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm)
tran 10n 70u 0 20n uic
wrdata wave.txt v(vout) v(vcm)
.endc
.end
