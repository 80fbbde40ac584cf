DDCC X and Z loop margins and the output buffer's loop, with the top-level loads
vsup vdda 0 {vdd}
.include $ROOT/cells/apf_core.spice

* ANALOG CHAIN
* The drivers hold code 16 with the hold switch tracking.
.include $ROOT/benches/open_chain.inc

* X LOOPS, DOUBLE INJECTION AT THE JOIN
* Each X loop is read at the join of the X output and its XS sense input, with the join left closed:
* one chain takes a series voltage source there (Tv = -v(X)/v(XS)) and a twin takes a current
* source with a zero-volt probe (Ti = -i(probe)/(i(probe) + i(inj)), the probe carrying the X side's
* current into the join). T = (Tv Ti - 1)/(Tv + Ti + 2) keeps the loading on both sides of the join,
* so the XS input's gates load X as they do on the chip. The two twins have the same operating point,
* since neither source moves it.

* X1 LOOP WITH vc HELD
* DDCC1's Y2 is joined to vc inside apf_core, so the R1 C integrator loop would stay closed and turn
* the X1 loop's phase by a whole turn below its crossing. 1 F holds vc at AC ground and leaves its DC
* free.
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma 20
vina vinsa 0 {vdd/2}
rina vinsa vina 1k
xa vdda vina vcma x1a xs1a x2a x2a z2a z2a vouta vca 0 0 0 0 vdda vdda open_chain
vinja xs1a x1a dc 0 ac 1
cvca vca 0 1
vcme vcmse 0 {vdd/2}
rcme vcmse vcme 20
vine vinse 0 {vdd/2}
rine vinse vine 1k
xe vdda vine vcme x1e xs1e x2e x2e z2e z2e voute vce 0 0 0 0 vdda vdda open_chain
vprobee x1e xs1e dc 0
iinje 0 xs1e dc 0 ac 1
cvce vce 0 1

* X2 LOOP WITH Y3 HELD
* Y3 is held at the DC of z2 through a 1e9 s low-pass and a unity VCVS, so the Z2 loop is open at AC.
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb 20
vinb vinsb 0 {vdd/2}
rinb vinsb vinb 1k
xb vdda vinb vcmb x1b x1b x2b xs2b z2b y3b voutb vcb 0 0 0 0 vdda vdda open_chain
vinjb xs2b x2b dc 0 ac 1
rlpyb z2b lpyb 1e9
clpyb lpyb 0 1
ey3b y3b 0 lpyb 0 1
vcmf vcmsf 0 {vdd/2}
rcmf vcmsf vcmf 20
vinf vinsf 0 {vdd/2}
rinf vinsf vinf 1k
xf vdda vinf vcmf x1f x1f x2f xs2f z2f y3f voutf vcf 0 0 0 0 vdda vdda open_chain
vprobef x2f xs2f dc 0
iinjf 0 xs2f dc 0 ac 1
rlpyf z2f lpyf 1e9
clpyf lpyf 0 1
ey3f y3f 0 lpyf 0 1

* Z2 LOOP, OPEN AT Y3
* The open input is held at the DC of z2 through a 1e9 s low-pass and a unity VCVS, and the AC test
* source rides on that hold. An inductor hold gave broken results at ss_cold once vc was open.
vcmc vcmsc 0 {vdd/2}
rcmc vcmsc vcmc 20
vinc vinsc 0 {vdd/2}
rinc vinsc vinc 1k
xc vdda vinc vcmc x1c x1c x2c x2c z2c y3c voutc vcc 0 0 0 0 vdda vdda open_chain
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
xd vdda vind vcmd x1d x1d x2d x2d z2d z2d voutd vcd 0 0 0 0 vdda vdda open_chain

.control
set num_threads=1
save v(x1a) v(xs1a) v(x2b) v(xs2b) v(voutb) v(z2c) v(y3c) i(vprobee) i(vprobef)
+ v(x2a) v(x2c) v(x2d) v(x2e) v(x2f) v(vouta) v(voutc) v(voutd) v(voute) v(voutf)
+ v(vcma) v(vcmb) v(vcmc) v(vcmd) v(vcme) v(vcmf)
op

* LATCHED-STATE GUARD
* A latched or saturated operating point voids every figure.
let dev_a = abs(v(x2a) - v(vcma)) + abs(v(vouta) - v(x2a))
let dev_b = abs(v(x2b) - v(vcmb)) + abs(v(voutb) - v(x2b))
let dev_c = abs(v(x2c) - v(vcmc)) + abs(v(voutc) - v(x2c))
let dev_d = abs(v(x2d) - v(vcmd) + 0.1) + abs(v(voutd) - v(x2d))
let dev_e = abs(v(x2e) - v(vcme)) + abs(v(voute) - v(x2e))
let dev_f = abs(v(x2f) - v(vcmf)) + abs(v(voutf) - v(x2f))
let low_d = (v(x2d) - v(vcmd))*1e3
echo "low_common_mode_mv = $&low_d"
if dev_a > 0.15 or dev_b > 0.15 or dev_c > 0.15 or dev_d > 0.15 or dev_e > 0.15 or dev_f > 0.15
  echo "xloop: operating point away from vcm, vx2 is latched or saturated"
  quit 1
end

ac dec 40 1k 1g

* LOOP GAINS
* The follower's pair takes in minus out, so the buffer's loop gain is H/(1 - H) of the closed-loop
* response from vx2 to vout. The tail's common-mode path is left out.
let tv1 = -v(x1a)/v(xs1a)
let ti1 = -i(vprobee)/(i(vprobee) + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -v(x2b)/v(xs2b)
let ti2 = -i(vprobef)/(i(vprobef) + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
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
