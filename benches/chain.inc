* Whole-chain fixture shared by the transient benches. The deck supplies vdda, vccd, vcm_src and vin_dc,
* and the parameters fexc, amp, cal, code, code_late and t_late.

* EXCITATION
vsig vin_s vin_dc sin(0 {amp} {fexc})
rsig vin_s vin 1k
rcm vcm_src vcm 20

* BIAS
ibias vdda ibias 10u
rbias vdda ibias 10meg $ output resistance of the chip's reference

* CLOCK
* Rising edges cross mid-supply at the excitation's 0, 90, 180 and 270 degrees.
vclk clk_s 0 pulse(0 {vdd} {0.25/fexc - 1n} 2n 2n {0.125/fexc - 2n} {0.25/fexc})
rclk clk_s clk 500

* RESET, released at 315 degrees of the first period
vrst rst_s 0 pwl(0 0 {0.875/fexc - 1n} 0 {0.875/fexc + 1n} {vdd})
rrst rst_s rst_n 500

* MODE PINS
vcal cal_s 0 {cal*vdd}
rcal cal_s cal_en 500

* CODE PINS
* The pins hold code, then step to code_late at t_late.
vcode0 code_s0 0 pwl(0 {vdd*(floor(code/1) - 2*floor(code/2))} {t_late} {vdd*(floor(code/1) - 2*floor(code/2))} {t_late + 2n} {vdd*(floor(code_late/1) - 2*floor(code_late/2))})
vcode1 code_s1 0 pwl(0 {vdd*(floor(code/2) - 2*floor(code/4))} {t_late} {vdd*(floor(code/2) - 2*floor(code/4))} {t_late + 2n} {vdd*(floor(code_late/2) - 2*floor(code_late/4))})
vcode2 code_s2 0 pwl(0 {vdd*(floor(code/4) - 2*floor(code/8))} {t_late} {vdd*(floor(code/4) - 2*floor(code/8))} {t_late + 2n} {vdd*(floor(code_late/4) - 2*floor(code_late/8))})
vcode3 code_s3 0 pwl(0 {vdd*(floor(code/8) - 2*floor(code/16))} {t_late} {vdd*(floor(code/8) - 2*floor(code/16))} {t_late + 2n} {vdd*(floor(code_late/8) - 2*floor(code_late/16))})
vcode4 code_s4 0 pwl(0 {vdd*(floor(code/16) - 2*floor(code/32))} {t_late} {vdd*(floor(code/16) - 2*floor(code/32))} {t_late + 2n} {vdd*(floor(code_late/16) - 2*floor(code_late/32))})
rcode0 code_s0 code_in0 500
rcode1 code_s1 code_in1 500
rcode2 code_s2 code_in2 500
rcode3 code_s3 code_in3 500
rcode4 code_s4 code_in4 500

* DEVICE UNDER TEST
xdut vdda 0 vccd 0 vin vcm ibias clk rst_n cal_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 vout
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done cal_err decision ocaqps

* LOADS
cload vout 0 2p

* OPERATING POINT
* DDCC2 has a second DC solution with vx2 near the bottom rail. No ramped start-up run has entered it, but
* the operating point can, so the driver gates and the signal nodes are steered to their working values.
.nodeset v(xdut.xcore.xd2.na)=0.83 v(xdut.xcore.xd2.nd)=0.83
.nodeset v(xdut.vc)={vdd/2} v(xdut.vx2)={vdd/2} v(xdut.vz)={vdd/2} v(vout)={vdd/2}
