* Analog chain of the top level with its wiring estimates, shared by the small-signal benches. apf_core's
* three loop port pairs and vc are brought out, so a bench closes or opens each loop outside the
* core, and the drivers take the bank code and the hold switch's track input as pins in place of the
* logic. The comparator's strobe is held low, as the logic holds it at rest.
.subckt open_chain vdda vin vcm x1 xs1 x2 xs2 z2 y3 vout vc code0 code1 code2 code3 code4 trk_in
iref vdda ibias 10u
rref vdda ibias 10meg $ output resistance of the chip's reference
xbias vdda 0 ibias ib_int ib_gain ib_buf ib_cmp bias_tree
xcore vdda 0 vin vcm vc x1 xs1 x2 xs2 z2 y3 ib_int ib_gain apf_core
xbank vdda 0 vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdda 0 x2 vout ib_buf out_buf
xservo vdda 0 vout vcm z2 0 ibias dc_servo $ slow
xhold vdda 0 vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdda 0 hold vout strobe ib_cmp dec comparator
xdrv vdda 0 code0 code1 code2 code3 code4 0 trk_in 0 c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n
+ trk trk_n strobe soft soft_n firm firm_n drivers
cw_vc vc 0 25f
cw_vx2 x2 0 10f
cw_vout vout 0 30f
cw_hold hold 0 5f
cw_dec dec 0 5f
cload vout 0 2p
.ends open_chain
