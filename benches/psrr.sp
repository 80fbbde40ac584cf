ocaqps supply rejection at 159 kHz, fixed and supply-derived references
.param fexc=159k amp=20m code=16 cal=0 ripple=10m sign=1 derived=0

* SUPPLIES WITH RIPPLE
vdda vdda 0 sin({vdd} {sign*ripple} {fexc})
vccd vccd 0 sin({vdd} {sign*ripple} {fexc})

* REFERENCES
* derived=1 takes vcm and the input's DC level from half the rippling supply, as a chip's divider would.
bcm vcm_src 0 v = {derived}*0.5*v(vdda) + {1 - derived}*{vdd/2}
bindc vin_dc 0 v = {derived}*0.5*v(vdda) + {1 - derived}*{vdd/2}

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
let tsave = 3*period
tran 5n $&tstop $&tsave 10n
wrdata fixed_pos.txt v(vin) v(vout) v(vcm)
alterparam sign=-1
reset
tran 5n $&tstop $&tsave 10n
wrdata fixed_neg.txt v(vin) v(vout) v(vcm)
alterparam derived=1
reset
tran 5n $&tstop $&tsave 10n
wrdata derived_neg.txt v(vin) v(vout) v(vcm)
alterparam sign=1
reset
tran 5n $&tstop $&tsave 10n
wrdata derived_pos.txt v(vin) v(vout) v(vcm)
.endc
.end
