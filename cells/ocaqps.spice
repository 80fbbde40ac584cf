.subckt ocaqps vdda vssa vccd vssd vin vcm ibias clk rst_n cal_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 vout
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done cal_err decision servo_skew=0

* BIAS
xbias vdda vssa ibias ib_int ib_gain ib_buf ib_cmp bias_tree

* SIGNAL PATH
xcore vdda vssa vin vcm vc nx1 nx1 vx2 vx2 vz vz ib_int ib_gain apf_core
xbank vdda vssa vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdda vssa vx2 vout ib_buf out_buf
xservo vdda vssa vout vcm vz servo_fast ibias dc_servo skew={servo_skew}

* DETECTOR
xhold vdda vssa vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdda vssa hold vout strobe ib_cmp dec comparator

* LOGIC AND DRIVERS
xctrl vccd vssd clk rst_n cal_en code_in0 code_in1 code_in2 code_in3 code_in4 dec
+ code0 code1 code2 code3 code4 trk_in stb_in
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done cal_err decision half servo_fast ocaqps_ctrl
xdrv vccd vssd code0 code1 code2 code3 code4 half trk_in stb_in
+ c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n trk trk_n strobe soft soft_n firm firm_n drivers

* WIRING ESTIMATES
cw_vc vc vssa 25f $ 150 um of met2 from the core to the bank
cw_vx2 vx2 vssa 10f
cw_vout vout vssa 30f $ vout runs to the pin, the hold switch and the comparator
cw_hold hold vssa 5f
cw_dec dec vssd 5f
.ends
