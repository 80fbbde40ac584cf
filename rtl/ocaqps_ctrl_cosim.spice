.subckt ocaqps_ctrl vccd vssd clk rst_n cal_en code_in0 code_in1 code_in2 code_in3 code_in4 dec code0 code1
+ code2 code3 code4 trk stb code_out0 code_out1 code_out2 code_out3 code_out4 cal_done cal_err decision half
+ servo_fast

* INPUT PINS
cclk clk vssd 5f $ gate pin and wire
crst rst_n vssd 5f
ccal cal_en vssd 5f
cin0 code_in0 vssd 5f
cin1 code_in1 vssd 5f
cin2 code_in2 vssd 5f
cin3 code_in3 vssd 5f
cin4 code_in4 vssd 5f
cdec dec vssd 5f

* INPUT BRIDGES
ain [dec code_in4 code_in3 code_in2 code_in1 code_in0 cal_en rst_n clk]
+ [dec_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cal_en_d rst_n_d clk_d] ocaqps_ctrl_in
.model ocaqps_ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* LOGIC
* d_cosim hands the first node of each list to the vector's top bit.
alogic [dec_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cal_en_d rst_n_d clk_d]
+ [servo_fast_d half_d decision_d cal_err_d cal_done_d code_out4_d code_out3_d code_out2_d code_out1_d
+ code_out0_d stb_d trk_d code4_d code3_d code2_d code1_d code0_d] ocaqps_ctrl_sim

* OUTPUT BRIDGES
aout [servo_fast_d half_d decision_d cal_err_d cal_done_d code_out4_d code_out3_d code_out2_d code_out1_d
+ code_out0_d stb_d trk_d code4_d code3_d code2_d code1_d code0_d]
+ [servo_fast half decision cal_err cal_done code_out4 code_out3 code_out2 code_out1 code_out0
+ stb trk code4 code3 code2 code1 code0] ocaqps_ctrl_out
.model ocaqps_ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p)

.ends ocaqps_ctrl
