DC servo step response at both speeds with the excitation on
* The input's DC level steps up by 3 mV at period 3, which moves vout's DC level by about 30 mV. A
* twin of each copy without the step is subtracted, which removes the settling of the excitation's
* own start.
.param fexc=159k amp=20m step=3m t_step={3/fexc}
vsup vdda 0 {vdd}
.include $ROOT/cells/apf_core.spice

* ANALOG CHAIN
* The drivers hold code 16 with the hold switch tracking and the comparator in reset.
.subckt servo_chain vdda vin vcm vout fast
iref vdda ibias 10u
rref vdda ibias 10meg $ output resistance of the chip's reference
xbias vdda 0 ibias ib_int ib_gain ib_buf ib_cmp bias_tree
xcore vdda 0 vin vcm vc x1 x1 x2 x2 z2 z2 ib_int ib_gain apf_core
xbank vdda 0 vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdda 0 x2 vout ib_buf out_buf
xservo vdda 0 vout vcm z2 fast ibias dc_servo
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

* FAST
vcmf vcm_sf 0 {vdd/2}
rcmf vcm_sf vcm_fast 20
vdcf vin_df 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step})
vsigf vin_sf vin_df sin(0 {amp} {fexc})
rsigf vin_sf vin_f 1k
xf vdda vin_f vcm_fast vout_fast vdda servo_chain

* SLOW
vcms vcm_ss 0 {vdd/2}
rcms vcm_ss vcm_slow 20
vdcs vin_ds 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step})
vsigs vin_ss vin_ds sin(0 {amp} {fexc})
rsigs vin_ss vin_s 1k
xs vdda vin_s vcm_slow vout_slow 0 servo_chain

* FAST AND SLOW, NO STEP
vcmg vcm_sg 0 {vdd/2}
rcmg vcm_sg vcm_fast_ref 20
vsigg vin_sg vin_dg sin(0 {amp} {fexc})
vdcg vin_dg 0 {vdd/2}
rsigg vin_sg vin_g 1k
xg vdda vin_g vcm_fast_ref vout_fast_ref vdda servo_chain
vcmh vcm_sh 0 {vdd/2}
rcmh vcm_sh vcm_slow_ref 20
vsigh vin_sh vin_dh sin(0 {amp} {fexc})
vdch vin_dh 0 {vdd/2}
rsigh vin_sh vin_h 1k
xh vdda vin_h vcm_slow_ref vout_slow_ref 0 servo_chain

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vout_fast) v(vcm_fast) v(vout_slow) v(vcm_slow) v(vout_fast_ref) v(vcm_fast_ref) v(vout_slow_ref) v(vcm_slow_ref)
let tstop = 16/159e3
tran 10n $&tstop 0 20n
wrdata wave.txt v(vout_fast) v(vcm_fast) v(vout_slow) v(vcm_slow) v(vout_fast_ref) v(vcm_fast_ref)
+ v(vout_slow_ref) v(vcm_slow_ref)
.endc
.end
