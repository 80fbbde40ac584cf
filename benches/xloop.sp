DDCC X and Z loop margins and the output buffer's loop, with the top-level loads
vsup vdda 0 {vdd}
.include $ROOT/cells/apf_core.spice

* ANALOG CHAIN WITH ITS LOOPS OPEN
* The top level's analog part and wire estimates, with apf_core's three loop port pairs and vc
* brought out.
* The drivers hold code 16 with the hold switch tracking and the comparator in reset.
.subckt open_chain vdda vin vcm x1 xs1 x2 xs2 z2 y3 vout vc
iref vdda ibias 10u
rref vdda ibias 10meg $ output resistance of the chip's reference
xbias vdda 0 ibias ib_int ib_gain ib_buf ib_cmp bias_tree
xcore vdda 0 vin vcm vc x1 xs1 x2 xs2 z2 y3 ib_int ib_gain apf_core
xbank vdda 0 vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdda 0 x2 vout ib_buf out_buf
xservo vdda 0 vout vcm z2 0 ibias dc_servo $ slow
xhold vdda 0 vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdda 0 hold vout strobe ib_cmp dec comparator
xdrv vdda 0 0 0 0 0 vdda 0 vdda 0 c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n trk trk_n strobe soft soft_n firm firm_n drivers
cw_vc vc 0 25f
cw_vx2 x2 0 10f
cw_vout vout 0 30f
cw_hold hold 0 5f
cw_dec dec 0 5f
cload vout 0 2p
.ends open_chain

* Each break holds the open input at the DC of the node that closes it, through a 1e9 s low-pass and
* a unity VCVS, and the AC test source rides on that hold. An inductor hold gave broken results at
* ss_cold once vc was open.

* X1 LOOP, OPEN AT XS1 WITH vc HELD
* DDCC1's Y2 is joined to vc inside apf_core, so the R1 C integrator loop would stay closed and turn
* the X1 loop's phase by a whole turn below its crossing. 1 F holds vc at AC ground and leaves its DC
* free.
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma 20
vina vinsa 0 {vdd/2}
rina vinsa vina 1k
xa vdda vina vcma x1a xs1a x2a x2a z2a z2a vouta vca open_chain
rlpa x1a lpa 1e9
clpa lpa 0 1
exs1a xs1a inja lpa 0 1
cvca vca 0 1
vinja inja 0 dc 0 ac 1

* X2 LOOP, OPEN AT XS2 WITH Y3 HELD
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb 20
vinb vinsb 0 {vdd/2}
rinb vinsb vinb 1k
xb vdda vinb vcmb x1b x1b x2b xs2b z2b y3b voutb vcb open_chain
rlpb x2b lpb 1e9
clpb lpb 0 1
exs2b xs2b injb lpb 0 1
vinjb injb 0 dc 0 ac 1
rlpyb z2b lpyb 1e9
clpyb lpyb 0 1
ey3b y3b 0 lpyb 0 1

* Z2 LOOP, OPEN AT Y3
vcmc vcmsc 0 {vdd/2}
rcmc vcmsc vcmc 20
vinc vinsc 0 {vdd/2}
rinc vinsc vinc 1k
xc vdda vinc vcmc x1c x1c x2c x2c z2c y3c voutc vcc open_chain
rlpc z2c lpc 1e9
clpc lpc 0 1
ey3c y3c injc lpc 0 1
vinjc injc 0 dc 0 ac 1

* LOW COMMON MODE, LOOPS CLOSED
* vin 20 mV below vcm puts the output about 0.2 V below vcm, where the latched state lies. The slow
* DC servo takes most of that back at DC, so the guard accepts vx2 from vcm - 0.25 V to vcm + 0.05 V.
vcmd vcmsd 0 {vdd/2}
rcmd vcmsd vcmd 20
vind vinsd 0 {vdd/2 - 0.02}
rind vinsd vind 1k
xd vdda vind vcmd x1d x1d x2d x2d z2d z2d voutd vcd open_chain

.control
set num_threads=1
save v(x1a) v(xs1a) v(x2b) v(xs2b) v(voutb) v(z2c) v(y3c) v(x2a) v(x2c) v(x2d) v(vouta) v(voutc) v(voutd) v(vcma) v(vcmb) v(vcmc) v(vcmd)
op

* LATCHED-STATE GUARD
* A latched or saturated operating point voids every figure.
let dev_a = abs(v(x2a) - v(vcma)) + abs(v(vouta) - v(x2a))
let dev_b = abs(v(x2b) - v(vcmb)) + abs(v(voutb) - v(x2b))
let dev_c = abs(v(x2c) - v(vcmc)) + abs(v(voutc) - v(x2c))
let dev_d = abs(v(x2d) - v(vcmd) + 0.1) + abs(v(voutd) - v(x2d))
let low_d = (v(x2d) - v(vcmd))*1e3
echo "low_common_mode_mv = $&low_d"
if dev_a > 0.15 or dev_b > 0.15 or dev_c > 0.15 or dev_d > 0.15
  echo "xloop: operating point away from vcm, vx2 is latched or saturated"
  quit 1
end

ac dec 40 1k 1g

* LOOP GAINS
* The follower's pair takes in minus out, so the buffer's loop gain is H/(1 - H) of the closed-loop
* response from vx2 to vout. The tail's common-mode path is left out.
let t1 = -v(x1a)/v(xs1a)
let t2 = -v(x2b)/v(xs2b)
let gz = v(z2c)/v(y3c)
let hb = v(voutb)/v(x2b)
let tb = hb/(1 - hb)
let t1_re = real(t1)
let t1_im = imag(t1)
let t2_re = real(t2)
let t2_im = imag(t2)
let gz_re = real(gz)
let gz_im = imag(gz)
let tb_re = real(tb)
let tb_im = imag(tb)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata xloop.txt t1_re t1_im t2_re t2_im gz_re gz_im tb_re tb_im
.endc
.end
