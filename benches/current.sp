ocaqps supply current while calibrating
.param fexc=159k amp=20m cal=1 code=16 code_late=16 t_late=1 t_rst={0.875/fexc}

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

.control
set num_threads=1
save i(vdda) i(vccd)
let period = 1/159e3
let tstop = 5*period
let tfrom = 3*period
tran 5n $&tstop 0 10n
meas tran analog avg i(vdda) from=$&tfrom to=$&tstop
meas tran drivers avg i(vccd) from=$&tfrom to=$&tstop
let analog_ua = -1e6*analog
let drivers_ua = -1e6*drivers
echo "idd_analog_ua = $&analog_ua"
echo "idd_drivers_ua = $&drivers_ua"
.endc
.end
