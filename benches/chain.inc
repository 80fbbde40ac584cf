* Whole-chain fixture shared by the transient benches. The deck supplies vdda, vccd, vcm_src, vin_dc and
* ibias, and the parameters fexc, amp, cal, code, code_late, t_late, t_rst and servo_skew (0 but in the
* shifted distortion runs).

* EXCITATION
vsig vin_s vin_dc sin(0 {amp} {fexc})
rsig vin_s vin 1k
rcm vcm_src vcm 20

* BIAS
rbias vdda ibias 10meg $ output resistance of the chip's reference

* LOGIC PINS
* Every logic pin is driven from vccd, so during a supply ramp its high level rises with the supply.
* Rising clock edges cross mid-supply at the excitation's 0, 90, 180 and 270 degrees.
vclk clk_u 0 pulse(0 1 {0.25/fexc - 1n} 2n 2n {0.125/fexc - 2n} {0.25/fexc})
bclk clk_s 0 v = v(vccd)*v(clk_u)
rclk clk_s clk 500

* RESET, released at t_rst, which the deck places at 315 degrees of a period
vrst rst_u 0 pwl(0 0 {t_rst - 1n} 0 {t_rst + 1n} 1)
brst rst_s 0 v = v(vccd)*v(rst_u)
rrst rst_s rst_n 500

* MODE PINS
bcal cal_s 0 v = {cal}*v(vccd)
rcal cal_s cal_en 500

* CODE PINS
* The pins hold code, then step to code_late at t_late.
vcode0 code_u0 0 pwl(0 {floor(code/1) - 2*floor(code/2)} {t_late} {floor(code/1) - 2*floor(code/2)} {t_late + 2n} {floor(code_late/1) - 2*floor(code_late/2)})
vcode1 code_u1 0 pwl(0 {floor(code/2) - 2*floor(code/4)} {t_late} {floor(code/2) - 2*floor(code/4)} {t_late + 2n} {floor(code_late/2) - 2*floor(code_late/4)})
vcode2 code_u2 0 pwl(0 {floor(code/4) - 2*floor(code/8)} {t_late} {floor(code/4) - 2*floor(code/8)} {t_late + 2n} {floor(code_late/4) - 2*floor(code_late/8)})
vcode3 code_u3 0 pwl(0 {floor(code/8) - 2*floor(code/16)} {t_late} {floor(code/8) - 2*floor(code/16)} {t_late + 2n} {floor(code_late/8) - 2*floor(code_late/16)})
vcode4 code_u4 0 pwl(0 {floor(code/16) - 2*floor(code/32)} {t_late} {floor(code/16) - 2*floor(code/32)} {t_late + 2n} {floor(code_late/16) - 2*floor(code_late/32)})
bcode0 code_s0 0 v = v(vccd)*v(code_u0)
bcode1 code_s1 0 v = v(vccd)*v(code_u1)
bcode2 code_s2 0 v = v(vccd)*v(code_u2)
bcode3 code_s3 0 v = v(vccd)*v(code_u3)
bcode4 code_s4 0 v = v(vccd)*v(code_u4)
rcode0 code_s0 code_in0 500
rcode1 code_s1 code_in1 500
rcode2 code_s2 code_in2 500
rcode3 code_s3 code_in3 500
rcode4 code_s4 code_in4 500

* DEVICE UNDER TEST
xdut vdda 0 vccd 0 vin vcm ibias clk rst_n cal_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 vout
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done cal_err decision ocaqps servo_skew={servo_skew}

* LOADS
cload vout 0 2p
