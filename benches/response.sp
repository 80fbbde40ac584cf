ocaqps small-signal response, supply rejection and output noise at a fixed code
* Three copies of the analog chain: (a) driven at vin, (b) rippled at vdda with vcm and the input's DC
* level fixed, (c) rippled at vdda with both taken from half the supply. The hold switch tracks and
* the comparator sits in reset, as during the check of a code.
.param code=16

.include $ROOT/cells/apf_core.spice

* ANALOG CHAIN
.subckt chain vdda vin vcm vout
iref vdda ibias 10u
rref vdda ibias 10meg $ output resistance of the chip's reference
xbias vdda 0 ibias ib_int ib_gain ib_buf ib_cmp bias_tree
xcore vdda 0 vin vcm vc x1 x1 x2 x2 z2 z2 ib_int ib_gain apf_core
xbank vdda 0 vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdda 0 x2 vout ib_buf out_buf
xservo vdda 0 vout vcm z2 0 ibias dc_servo $ slow
xhold vdda 0 vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdda 0 hold vout strobe ib_cmp dec comparator
xdrv vdda 0 b0 b1 b2 b3 b4 0 vdda 0 c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n trk trk_n strobe soft soft_n firm firm_n drivers
vb0 b0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
cw_vc vc 0 25f
cw_vx2 x2 0 10f
cw_vout vout 0 30f
cw_hold hold 0 5f
cw_dec dec 0 5f
cload vout 0 2p
.ends chain

* SIGNAL
vsupa vdda_a 0 {vdd}
vcma vcm_sa 0 {vdd/2}
rcma vcm_sa vcm_a 20
vsiga vin_sa 0 dc {vdd/2} ac 1
rsiga vin_sa vin_a 1k
xa vdda_a vin_a vcm_a vout_a chain

* SUPPLY, REFERENCES FIXED
vsupb vdda_b 0 dc {vdd} ac 1
vcmb vcm_sb 0 {vdd/2}
rcmb vcm_sb vcm_b 20
vinb vin_sb 0 {vdd/2}
rinb vin_sb vin_b 1k
xb vdda_b vin_b vcm_b vout_b chain

* SUPPLY, REFERENCES FROM HALF THE SUPPLY
vsupc vdda_c 0 dc {vdd} ac 1
ecmc vcm_sc 0 vdda_c 0 0.5
rcmc vcm_sc vcm_c 20
einc vin_sc 0 vdda_c 0 0.5
rinc vin_sc vin_c 1k
xc vdda_c vin_c vcm_c vout_c chain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vin_a) v(vout_a) v(vcm_a) v(vout_b) v(vcm_b) v(vout_c) v(vcm_c)
op
let level = 1e3*(v(vout_a) - v(vcm_a))
echo "offset_mv = $&level"

* RESPONSE
ac dec 20 1k 10meg
let signal = (v(vout_a) - v(vcm_a))/v(vin_a)
let fixed = v(vout_b) - v(vcm_b)
let derived = v(vout_c) - v(vcm_c)
let gain_db = db(signal)
let lag_deg = -180/pi*cph(signal)
let psrr_fixed_db = -db(fixed)
let psrr_derived_db = -db(derived)
wrdata response.txt gain_db lag_deg psrr_fixed_db psrr_derived_db
meas ac gain_159k find gain_db at=159e3
meas ac lag_159k find lag_deg at=159e3
meas ac psrr_fixed_159k find psrr_fixed_db at=159e3
meas ac psrr_derived_159k find psrr_derived_db at=159e3

* OUTPUT NOISE
* An estimate: ngspice has no periodic noise analysis, so the clocked hold and comparator are taken
* in their tracking and reset states.
delete all
noise v(vout_a, vcm_a) vsiga dec 20 1k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let onoise_uv = 1e6*onoise_total
echo "noise_1k_10meg_uv = $&onoise_uv"
.endc
.end
