DDCC X and Z loop margins with the core loads
vsup vdda 0 {vdd}

* R2 and R3 are single bodies of the same total length as the core's units, heads included.
* Each break holds its node at the DC of the driving node through a 1e9 s low-pass and a
* unity VCVS, and the AC test source rides on that hold. An inductor hold gave broken
* results at ss_cold once vc was open.

* X1 LOOP, BROKEN AT XS OF DDCC1 WITH VC HELD
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma 20
vina vinsa 0 {vdd/2}
rina vinsa vina 1k
irefa vdda ibiasa 10u
rrefa vdda ibiasa 10meg
xbiasa vdda 0 ibiasa ibia ibga ibba ibca bias_tree
xd1a vdda 0 vina y2a vina nx1a xs1a vca ibia ddcc_int
xd2a vdda 0 vca vina vza vx2a vx2a vza ibga ddcc_gain
xr1a nx1a vcma 0 sky130_fd_pr__res_high_po w=1 l=288.4
xr2a vx2a vcma 0 sky130_fd_pr__res_high_po w=1 l=122.03
xr3a vza vcma 0 sky130_fd_pr__res_high_po w=1 l=109.71
xcza vza vcma sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbanka vca vcma sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4 $ the bank at code 16
cw1a vca 0 15f
cw2a nx1a 0 10f
cw3a vx2a 0 15f
cw4a vza 0 10f
xcb1a nx1a 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb2a vza 0 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
xbufa vdda 0 vx2a vouta ibba out_buf
cla vouta 0 2p
xsha vouta 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcmpa ibca ibca 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
rlpxs1a nx1a lpxs1a 1e9
clpxs1a lpxs1a 0 1
exs1a xs1a inja lpxs1a 0 1
vinja inja 0 dc 0 ac 1
rlpy2a vca lpy2a 1e9
clpy2a lpy2a 0 1
ey2a y2a 0 lpy2a 0 1

* X2 LOOP, BROKEN AT XS OF DDCC2 WITH Y3 HELD
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb 20
vinb vinsb 0 {vdd/2}
rinb vinsb vinb 1k
irefb vdda ibiasb 10u
rrefb vdda ibiasb 10meg
xbiasb vdda 0 ibiasb ibib ibgb ibbb ibcb bias_tree
xd1b vdda 0 vinb vcb vinb nx1b nx1b vcb ibib ddcc_int
xd2b vdda 0 vcb vinb y3b vx2b xs2b vzb ibgb ddcc_gain
xr1b nx1b vcmb 0 sky130_fd_pr__res_high_po w=1 l=288.4
xr2b vx2b vcmb 0 sky130_fd_pr__res_high_po w=1 l=122.03
xr3b vzb vcmb 0 sky130_fd_pr__res_high_po w=1 l=109.71
xczb vzb vcmb sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbankb vcb vcmb sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
cw1b vcb 0 15f
cw2b nx1b 0 10f
cw3b vx2b 0 15f
cw4b vzb 0 10f
xcb1b nx1b 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb2b vzb 0 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
xbufb vdda 0 vx2b voutb ibbb out_buf
clb voutb 0 2p
xshb voutb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcmpb ibcb ibcb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
rlpxs2b vx2b lpxs2b 1e9
clpxs2b lpxs2b 0 1
exs2b xs2b injb lpxs2b 0 1
vinjb injb 0 dc 0 ac 1
rlpy3b vzb lpy3b 1e9
clpy3b lpy3b 0 1
ey3b y3b 0 lpy3b 0 1

* Z2 LOOP, BROKEN AT Y3 OF DDCC2
vcmc vcmsc 0 {vdd/2}
rcmc vcmsc vcmc 20
vinc vinsc 0 {vdd/2}
rinc vinsc vinc 1k
irefc vdda ibiasc 10u
rrefc vdda ibiasc 10meg
xbiasc vdda 0 ibiasc ibic ibgc ibbc ibcc bias_tree
xd1c vdda 0 vinc vcc vinc nx1c nx1c vcc ibic ddcc_int
xd2c vdda 0 vcc vinc y3c vx2c vx2c vzc ibgc ddcc_gain
xr1c nx1c vcmc 0 sky130_fd_pr__res_high_po w=1 l=288.4
xr2c vx2c vcmc 0 sky130_fd_pr__res_high_po w=1 l=122.03
xr3c vzc vcmc 0 sky130_fd_pr__res_high_po w=1 l=109.71
xczc vzc vcmc sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbankc vcc vcmc sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
cw1c vcc 0 15f
cw2c nx1c 0 10f
cw3c vx2c 0 15f
cw4c vzc 0 10f
xcb1c nx1c 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb2c vzc 0 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
xbufc vdda 0 vx2c voutc ibbc out_buf
clc voutc 0 2p
xshc voutc 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcmpc ibcc ibcc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
rlpy3c vzc lpy3c 1e9
clpy3c lpy3c 0 1
ey3c y3c injc lpy3c 0 1
vinjc injc 0 dc 0 ac 1

* Y3 TAIL AT THE LOWEST COMMON MODE
* vin sits 20 mV below vcm, which puts vx2 0.2 to 0.27 V below vcm over the corners. The
* control block refers the headroom to exactly 0.26 V, using the tail's 0.95 V/V tracking.
vcmd vcmsd 0 {vdd/2}
rcmd vcmsd vcmd 20
vind vinsd 0 {vdd/2-0.02}
rind vinsd vind 1k
irefd vdda ibiasd 10u
rrefd vdda ibiasd 10meg
xbiasd vdda 0 ibiasd ibid ibgd ibbd ibcd bias_tree
xd1d vdda 0 vind vcd vind nx1d nx1d vcd ibid ddcc_int
xd2d vdda 0 vcd vind vzd vx2d vx2d vzd ibgd ddcc_gain
xr1d nx1d vcmd 0 sky130_fd_pr__res_high_po w=1 l=288.4
xr2d vx2d vcmd 0 sky130_fd_pr__res_high_po w=1 l=122.03
xr3d vzd vcmd 0 sky130_fd_pr__res_high_po w=1 l=109.71
xczd vzd vcmd sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbankd vcd vcmd sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
xcb1d nx1d 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb2d vzd 0 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
cw1d vcd 0 15f
cw2d nx1d 0 10f
cw3d vx2d 0 15f
cw4d vzd 0 10f
xbufd vdda 0 vx2d voutd ibbd out_buf
cld voutd 0 2p
xshd voutd 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcmpd ibcd ibcd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DDCC2 has latched DC solutions beside the working one. Its driver gate nodes are
* steered to 0.83 V, their working value at every corner, so the solver finds the right one.
.nodeset v(xd2a.na)=0.83 v(xd2a.nd)=0.83 v(xd2b.na)=0.83 v(xd2b.nd)=0.83 v(xd2c.na)=0.83 v(xd2c.nd)=0.83 v(xd2d.na)=0.83 v(xd2d.nd)=0.83 v(vcd)={vdd/2} v(vx2d)={vdd/2} v(vzd)={vdd/2} v(voutd)={vdd/2} v(vca)={vdd/2} v(vx2a)={vdd/2} v(vza)={vdd/2} v(vouta)={vdd/2} v(vcb)={vdd/2} v(vx2b)={vdd/2} v(vzb)={vdd/2} v(voutb)={vdd/2} v(vcc)={vdd/2} v(vx2c)={vdd/2} v(vzc)={vdd/2} v(voutc)={vdd/2}

.control
set num_threads=1
save v(nx1a) v(xs1a) v(vx2b) v(xs2b) v(vzc) v(y3c) v(xd2d.tb) v(vx2a) v(vx2c) v(vcma) v(vcmb) v(vcmc) v(vx2d) v(vcmd)
op
let excursion = v(vx2d)-v(vcmd)
let headroom = (v(xd2d.tb)-@m.xd2d.xtb.msky130_fd_pr__nfet_01v8[vdsat]-0.95*(0.26+excursion))*1e3
set headroom_mv = "$&headroom"

* a latched operating point voids every figure
let dev_a = abs(v(vx2a)-v(vcma))
let dev_b = abs(v(vx2b)-v(vcmb))
let dev_c = abs(v(vx2c)-v(vcmc))
let dev_d = abs(excursion+0.26)
if dev_a > 0.35 or dev_b > 0.35 or dev_c > 0.35 or dev_d > 0.1
  echo "xloop: operating point away from vcm, vx2 is latched or saturated"
  quit 1
end

ac dec 40 1k 1g

* X1 loop
let t1 = -v(nx1a)/v(xs1a)
let t1db = db(t1)
let t1ph = cph(t1)*180/pi
meas ac wu1 when t1db=0 fall=1
meas ac ph1 find t1ph at=wu1

* X2 loop
let t2 = -v(vx2b)/v(xs2b)
let t2db = db(t2)
let t2ph = cph(t2)*180/pi
meas ac wu2 when t2db=0 fall=1
meas ac ph2 find t2ph at=wu2

* Z2 loop
let gz = v(vzc)/v(y3c)
let gzdb = db(gz)
let gzph = cph(gz)*180/pi
meas ac gzmax max gzdb
meas ac g159_db find gzdb at=159e3
meas ac g159_deg find gzph at=159e3

if wu1 > 0 and wu2 > 0 and ph1 > -1e3 and ph2 > -1e3 and gzmax > -1e3 and g159_deg > -1e3
  let pm1 = 180+ph1
  let pm2 = 180+ph2
  let zmargin = -gzmax
  let wu1m = wu1/1e6
  let wu2m = wu2/1e6
  echo "pm1_deg = $&pm1"
  echo "pm2_deg = $&pm2"
  echo "zloop_margin_db = $&zmargin"
  echo "wu1_mhz = $&wu1m"
  echo "wu2_mhz = $&wu2m"
  echo "tail_headroom_mv = $headroom_mv"
else
  echo "xloop: a measurement did not run"
  quit 1
end
.endc
.end
