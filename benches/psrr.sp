ocaqps supply rejection at 159 kHz, fixed and supply-derived references
* One run in four segments of four periods after the DC servo's 8 fast periods: fixed references with
* the ripple in phase, then inverted, then supply-derived references with the ripple inverted, then
* in phase. Each segment's last two periods are fitted; the signal and clock feedthrough cancel
* between the two ripple signs.
.param fexc=159k amp=20m cal=0 code=16 code_late=16 t_late=1 t_rst={0.875/fexc} ripple=10m servo_skew=0

* SUPPLIES WITH RIPPLE
* The ripple's sign flips at whole periods, where the sine is at zero, so the supply stays continuous.
vsign sign 0 pwl(0 1 {12/fexc} 1 {12/fexc + 1n} -1 {20/fexc} -1 {20/fexc + 1n} 1)
vderived derived 0 pwl(0 0 {16/fexc} 0 {16/fexc + 1n} 1)
bdda vdda 0 v = {vdd} + {ripple}*v(sign)*sin(2*pi*{fexc}*time)
bccd vccd 0 v = {vdd} + {ripple}*v(sign)*sin(2*pi*{fexc}*time)

* REFERENCES
* The derived case takes vcm and the input's DC level from half the supply, as a chip's divider would.
bcm vcm_src 0 v = v(derived)*0.5*v(vdda) + (1 - v(derived))*{vdd/2}
bindc vin_dc 0 v = v(derived)*0.5*v(vdda) + (1 - v(derived))*{vdd/2}
ibias vdda ibias 10u

.include $ROOT/rtl/ocaqps_ctrl_cosim.spice
.model ocaqps_ctrl_sim d_cosim simulation="$ROOT/build/cosim/ocaqps_ctrl.so"
.include $ROOT/cells/apf_core.spice
.include $ROOT/cells/ocaqps.spice
.include $ROOT/benches/chain.inc

* The default solver. With KLU the operating point at ss, 1.62 V, 0 C with low passives left the
* comparator's decision between levels, and the logic's input bridge stalled the run at its start.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Fifteen digits, since steps a femtosecond apart print alike with the default nine
set numdgt=15
save v(vin) v(vout) v(vcm)
let period = 1/159e3
let tstop = 24.0001*period
let tsave = 9.5*period
* A 40 ns step limit moved the supply rejection by 0.02 dB against 10 ns at tt, and took the run
* from 253 s to 175 s
tran 5n $&tstop $&tsave 40n
wrdata wave.txt v(vin) v(vout) v(vcm)
.endc
.end
