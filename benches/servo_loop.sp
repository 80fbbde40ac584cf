DC servo loop gain at both speeds, held offsets, supply tracking, injector output resistance and noise
vsup vdda 0 {vdd}
.include $ROOT/cells/apf_core.spice

* ANALOG CHAIN WITH THE SERVO'S SENSE INPUT BROUGHT OUT
* The drivers hold code 16 with the hold switch tracking and the comparator in reset.
.subckt servo_chain vdda vin vcm vout sense fast
iref vdda ibias 10u
rref vdda ibias 10meg $ output resistance of the chip's reference
xbias vdda 0 ibias ib_int ib_gain ib_buf ib_cmp bias_tree
xcore vdda 0 vin vcm vc x1 x1 x2 x2 z2 z2 ib_int ib_gain apf_core
xbank vdda 0 vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdda 0 x2 vout ib_buf out_buf
xservo vdda 0 sense vcm z2 fast ibias dc_servo
xhold vdda 0 vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdda 0 hold vout strobe ib_cmp dec comparator
xdrv vdda 0 0 0 0 0 vdda 0 vdda 0 c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n trk trk_n strobe soft soft_n firm firm_n drivers
cw_vc vc 0 25f
cw_vx2 x2 0 10f
cw_vout vout 0 30f
cw_hold hold 0 5f
cw_dec dec 0 5f
cload vout 0 2p
.ends servo_chain

* The loop is opened at the servo's sense input, which takes vout's DC through a 1e9 s low-pass and
* a unity VCVS with the AC test source on top, as in the DDCC loop bench. Each low-pass is 1 ohm and
* 1e9 F behind a unity VCVS, which leaves its node unloaded and the operating point quick to find.

* SLOW LOOP, OPEN AT THE SENSE INPUT
vcms vcm_ss 0 {vdd/2}
rcms vcm_ss vcm_s 20
vins vin_ss 0 {vdd/2}
rins vin_ss vin_s 1k
xs vdda vin_s vcm_s vout_s sense_s 0 servo_chain
elps lpin_s 0 vout_s 0 1
rlps lpin_s lp_s 1
clps lp_s 0 1e9
esens sense_s inj_s lp_s 0 1
vinjs inj_s 0 dc 0 ac 1

* FAST LOOP, OPEN AT THE SENSE INPUT
vcmf vcm_sf 0 {vdd/2}
rcmf vcm_sf vcm_f 20
vinf vin_sf 0 {vdd/2}
rinf vin_sf vin_f 1k
xf vdda vin_f vcm_f vout_f sense_f vdda servo_chain
elpf lpin_f 0 vout_f 0 1
rlpf lpin_f lp_f 1
clpf lp_f 0 1e9
esenf sense_f inj_f lp_f 0 1
vinjf inj_f 0 dc 0 ac 1

* INPUT DC OFFSETS OF PLUS AND MINUS 15 MV, SLOW LOOP CLOSED
vcmp vcm_sp 0 {vdd/2}
rcmp vcm_sp vcm_p 20
vinp vin_sp 0 {vdd/2 + 15m}
rinp vin_sp vin_p 1k
xp vdda vin_p vcm_p vout_p vout_p 0 servo_chain
vcmn vcm_sn 0 {vdd/2}
rcmn vcm_sn vcm_n 20
vinn vin_sn 0 {vdd/2 - 15m}
rinn vin_sn vin_n 1k
xn vdda vin_n vcm_n vout_n vout_n 0 servo_chain

* SUPPLY RIPPLE WITH REFERENCES FROM HALF THE SUPPLY, SLOW LOOP CLOSED
vsupd vdda_d 0 dc {vdd} ac 1
ecmd vcm_sd 0 vdda_d 0 0.5
rcmd vcm_sd vcm_d 20
eind vin_sd 0 vdda_d 0 0.5
rind vin_sd vin_d 1k
xd vdda_d vin_d vcm_d vout_d vout_d 0 servo_chain

* SERVO ALONE, FOR ITS SUPPLY CURRENT AT EACH SPEED
vsupq vdda_q 0 {vdd}
vcmq vcm_q 0 {vdd/2}
iref_q vdda_q ibias_q 10u
xnd_q ibias_q ibias_q 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the bias tree's input diode
xq vdda_q 0 vcm_q vcm_q vcm_q 0 ibias_q dc_servo
vsupr vdda_r 0 {vdd}
vcmr vcm_r 0 {vdd/2}
iref_r vdda_r ibias_r 10u
xnd_r ibias_r ibias_r 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr vdda_r 0 vcm_r vcm_r vcm_r vdda_r ibias_r dc_servo

* INJECTOR ALONE
* z2 is held at z2dc, and an ideal low-passed loop from its current to vint nulls the injection at
* DC. cur reads the current into z2 as a voltage, 1 V per A.
.subckt injector_test vdda vssa z2dc=0.9 acz=0
vcm vcm 0 {vdd/2}
iref vdda ibias 10u
xnd1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the bias tree's input diode
xnd2 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb pb ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the servo's own bias
xpb pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinj vdda vssa vint vcm z2 ibias pb dc_servo_injector
vz2 z2 0 dc {z2dc} ac {acz}
hnulling nulling 0 vz2 -1e6
elp lpin 0 nulling 0 1
rlp lpin lp 1
clp lp 0 1e9
eint vint vcm lp 0 1
hcur cur 0 vz2 1
.ends injector_test

* z2 from vcm - 0.3 V to vcm + 0.3 V: driven at z2, then with ripple on vdda, then on vssa
vsupb vdda_b 0 dc {vdd} ac 1
vssc vssa_c 0 dc 0 ac 1
xa0 vdda 0 injector_test z2dc={vdd/2-0.3} acz=1
xa1 vdda 0 injector_test z2dc={vdd/2-0.2} acz=1
xa2 vdda 0 injector_test z2dc={vdd/2-0.1} acz=1
xa3 vdda 0 injector_test z2dc={vdd/2} acz=1
xa4 vdda 0 injector_test z2dc={vdd/2+0.1} acz=1
xa5 vdda 0 injector_test z2dc={vdd/2+0.2} acz=1
xa6 vdda 0 injector_test z2dc={vdd/2+0.3} acz=1
xb0 vdda_b 0 injector_test z2dc={vdd/2-0.3}
xb1 vdda_b 0 injector_test z2dc={vdd/2-0.2}
xb2 vdda_b 0 injector_test z2dc={vdd/2-0.1}
xb3 vdda_b 0 injector_test z2dc={vdd/2}
xb4 vdda_b 0 injector_test z2dc={vdd/2+0.1}
xb5 vdda_b 0 injector_test z2dc={vdd/2+0.2}
xb6 vdda_b 0 injector_test z2dc={vdd/2+0.3}
xc0 vdda vssa_c injector_test z2dc={vdd/2-0.3}
xc1 vdda vssa_c injector_test z2dc={vdd/2-0.2}
xc2 vdda vssa_c injector_test z2dc={vdd/2-0.1}
xc3 vdda vssa_c injector_test z2dc={vdd/2}
xc4 vdda vssa_c injector_test z2dc={vdd/2+0.1}
xc5 vdda vssa_c injector_test z2dc={vdd/2+0.2}
xc6 vdda vssa_c injector_test z2dc={vdd/2+0.3}

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op

* HELD OFFSETS AND OPERATING POINTS
let vout_slow_mv = 1e3*(v(vout_s) - v(vcm_s))
let vout_fast_mv = 1e3*(v(vout_f) - v(vcm_f))
let planted_high_mv = 1e3*(v(vout_p) - v(vcm_p))
let planted_low_mv = 1e3*(v(vout_n) - v(vcm_n))
let vint_mv = 1e3*(v(xs.xservo.vint) - v(vcm_s))
let vint_high_mv = 1e3*(v(xp.xservo.vint) - v(vcm_p))
let vint_low_mv = 1e3*(v(xn.xservo.vint) - v(vcm_n))
let z2_mv = 1e3*(v(xs.z2) - v(vcm_s))
echo "vout_slow_mv = $&vout_slow_mv"
echo "vout_fast_mv = $&vout_fast_mv"
echo "planted_high_mv = $&planted_high_mv"
echo "planted_low_mv = $&planted_low_mv"
echo "vint_mv = $&vint_mv"
echo "vint_high_mv = $&vint_high_mv"
echo "vint_low_mv = $&vint_low_mv"
echo "z2_mv = $&z2_mv"
let slow_current_ua = -1e6*i(vsupq) - 10
let fast_current_ua = -1e6*i(vsupr) - 10
echo "servo_current_slow_ua = $&slow_current_ua"
echo "servo_current_fast_ua = $&fast_current_ua"
if abs(vout_slow_mv) > 150 or abs(vout_fast_mv) > 150
  echo "servo_loop: operating point away from vcm, the chain is latched or the servo is at its limit"
  quit 1
end

ac dec 20 10 100meg

* LOOP GAINS
let slow = -v(vout_s)/v(sense_s)
let fast = -v(vout_f)/v(sense_f)
let slow_re = real(slow)
let slow_im = imag(slow)
let fast_re = real(fast)
let fast_im = imag(fast)
wrdata servo_loop.txt slow_re slow_im fast_re fast_im

* VINT AGAINST VCM WITH SUPPLY-DERIVED REFERENCES
let tracking_db = db(v(xd.xservo.vint) - v(vcm_d))
meas ac vint_tracking_db find tracking_db at=159e3

* INJECTOR OUTPUT RESISTANCE, LEAST OVER THE Z2 LEVELS
* Measured at 1 kHz, where the capacitances to the rails play no part, and at 159 kHz
let rout = 1e-6/mag(v(xa0.cur))
let rvdd = 1e-6/mag(v(xb0.cur))
let rvss = 1e-6/mag(v(xc0.cur))
let rout = min(rout, 1e-6/mag(v(xa1.cur)))
let rvdd = min(rvdd, 1e-6/mag(v(xb1.cur)))
let rvss = min(rvss, 1e-6/mag(v(xc1.cur)))
let rout = min(rout, 1e-6/mag(v(xa2.cur)))
let rvdd = min(rvdd, 1e-6/mag(v(xb2.cur)))
let rvss = min(rvss, 1e-6/mag(v(xc2.cur)))
let rout = min(rout, 1e-6/mag(v(xa3.cur)))
let rvdd = min(rvdd, 1e-6/mag(v(xb3.cur)))
let rvss = min(rvss, 1e-6/mag(v(xc3.cur)))
let rout = min(rout, 1e-6/mag(v(xa4.cur)))
let rvdd = min(rvdd, 1e-6/mag(v(xb4.cur)))
let rvss = min(rvss, 1e-6/mag(v(xc4.cur)))
let rout = min(rout, 1e-6/mag(v(xa5.cur)))
let rvdd = min(rvdd, 1e-6/mag(v(xb5.cur)))
let rvss = min(rvss, 1e-6/mag(v(xc5.cur)))
let rout = min(rout, 1e-6/mag(v(xa6.cur)))
let rvdd = min(rvdd, 1e-6/mag(v(xb6.cur)))
let rvss = min(rvss, 1e-6/mag(v(xc6.cur)))
let rout_db = db(rout)
let rvdd_db = db(rvdd)
let rvss_db = db(rvss)
meas ac rout_low find rout_db at=1e3
meas ac rvdd_low find rvdd_db at=1e3
meas ac rvss_low find rvss_db at=1e3
meas ac rout_at find rout_db at=159e3
meas ac rvdd_at find rvdd_db at=159e3
meas ac rvss_at find rvss_db at=159e3
let injector_rout_1k_mohm = 10^(rout_low/20)
let injector_rvdd_1k_mohm = 10^(rvdd_low/20)
let injector_rvss_1k_mohm = 10^(rvss_low/20)
let injector_rout_mohm = 10^(rout_at/20)
let injector_rvdd_mohm = 10^(rvdd_at/20)
let injector_rvss_mohm = 10^(rvss_at/20)
let injector_rails_mohm = min(injector_rvdd_mohm, injector_rvss_mohm)
echo "injector_rout_1k_mohm = $&injector_rout_1k_mohm"
echo "injector_rvdd_1k_mohm = $&injector_rvdd_1k_mohm"
echo "injector_rvss_1k_mohm = $&injector_rvss_1k_mohm"
echo "injector_rout_mohm = $&injector_rout_mohm"
echo "injector_rvdd_mohm = $&injector_rvdd_mohm"
echo "injector_rvss_mohm = $&injector_rvss_mohm"
echo "injector_rails_mohm = $&injector_rails_mohm"

* INJECTOR NOISE INTO Z2
* The noise analysis runs on the default solver.
option sparse
noise v(xa3.cur) vsupb lin 1 159k 159k
setplot noise1
let injector_noise_pa = 1e12*onoise_spectrum
echo "injector_noise_pa = $&injector_noise_pa"
.endc
.end
