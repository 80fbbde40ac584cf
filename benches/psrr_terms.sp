ocaqps supply terms at 159 kHz, each block's supply rippled alone
* ocaqps.psrr_terms runs this deck with the kit's header, the cells and apf_core_split, the drawn core
* with its vdda split between DDCC1 and DDCC2. Copy a has every block on its own supply and the bias
* tree's real outputs. Copy b shares one supply and takes its bias lines from ideal sources set to
* copy a's currents. The drivers hold code 16 with the hold switch tracking and the comparator in
* reset.

* ANALOG CHAIN ON SPLIT SUPPLIES
.subckt split_chain vdd1 vdd2 vdd_buf vdd_detector vccd vdd_servo vin vcm vc vout
+ ib_int ib_gain ib_buf ib_cmp
xcore vdd1 vdd2 0 vin vcm vc nx1 nx1 vx2 vx2 vz vz ib_int ib_gain apf_core_split
xbank vdd_detector 0 vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdd_buf 0 vx2 vout ib_buf out_buf
xhold vdd_detector 0 vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdd_detector 0 hold vout strobe ib_cmp dec comparator
xdrv vccd 0 0 0 0 0 vccd 0 vccd 0 c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n trk trk_n strobe soft soft_n firm firm_n drivers
* SERVO
* dc_servo's instance goes here, on vdd_servo, as in the top level; until then vdd_servo is open.
cload vout 0 2p
* WIRING ESTIMATES
cw_vc vc 0 25f
cw_vx2 vx2 0 10f
cw_vout vout 0 30f
cw_hold hold 0 5f
cw_dec dec 0 5f
.ends split_chain

* COPY A, EACH SUPPLY ITS OWN SOURCE
vd1a vdd1_a 0 dc {vdd} ac 0
vd2a vdd2_a 0 dc {vdd} ac 0
vbufa vbuf_a 0 dc {vdd} ac 0
vdeta vdet_a 0 dc {vdd} ac 0
vccda vccd_a 0 dc {vdd} ac 0
vsrva vsrv_a 0 dc {vdd} ac 0
vbiasa vbias_a 0 dc {vdd} ac 0
vcma vcm_sa 0 dc {vdd/2} ac 0
rcma vcm_sa vcm_a 20
vina vin_sa 0 dc {vdd/2} ac 0
rina vin_sa vin_a 1k
ivca 0 vc_a dc 0 ac 0
ibiasa vbias_a ibias_a 10u
rbiasa vbias_a ibias_a 10meg $ output resistance of the chip's reference
xtreea vbias_a 0 ibias_a tint_a tgain_a tbuf_a tcmp_a bias_tree
vmint tint_a ib_int_a 0
vmgain tgain_a ib_gain_a 0
vmbuf tbuf_a ib_buf_a 0
vmcmp tcmp_a ib_cmp_a 0
xa vdd1_a vdd2_a vbuf_a vdet_a vccd_a vsrv_a vin_a vcm_a vc_a vout_a
+ ib_int_a ib_gain_a ib_buf_a ib_cmp_a split_chain

* COPY B, ONE SUPPLY AND IDEAL BIAS LINES
vsupb vsup_b 0 dc {vdd} ac 0
vcmb vcm_sb 0 dc {vdd/2} ac 0
rcmb vcm_sb vcm_b 20
vinb vin_sb 0 dc {vdd/2} ac 0
rinb vin_sb vin_b 1k
iintb 0 ib_int_b 5u
igainb 0 ib_gain_b 5u
ibufb 0 ib_buf_b 5u
icmpb 0 ib_cmp_b 5u
xb vsup_b vsup_b vsup_b vsup_b vsup_b vsup_b vin_b vcm_b vc_b vout_b
+ ib_int_b ib_gain_b ib_buf_b ib_cmp_b split_chain

.control
set num_threads=1
save v(vout_a) v(vcm_a) v(vc_a) v(vout_b) v(vcm_b) v(vc_b) i(vmint) i(vmgain) i(vmbuf) i(vmcmp)

* IDEAL BIAS SET TO COPY A
op
let dc_int = i(vmint)
let dc_gain = i(vmgain)
let dc_buf = i(vmbuf)
let dc_cmp = i(vmcmp)
alter iintb = $&dc_int
alter igainb = $&dc_gain
alter ibufb = $&dc_buf
alter icmpb = $&dc_cmp
let level_a = 1e3*(v(vout_a) - v(vcm_a))
echo "op_vout_a_mv = $&level_a"

* ONE SOURCE AT A TIME
* Each run prints the output against vcm, and vc, of both copies.
alter @vd1a[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run ddcc1 = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vd1a[acmag] = 0

alter @vd2a[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run ddcc2 = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vd2a[acmag] = 0

alter @vbufa[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run buf = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vbufa[acmag] = 0

alter @vbiasa[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run bias = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vbiasa[acmag] = 0

alter @vdeta[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run detector = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vdeta[acmag] = 0

alter @vccda[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run vccd = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vccda[acmag] = 0

alter @vsrva[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run servo = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vsrva[acmag] = 0

* REFERENCES FROM HALF THE SUPPLY
alter @vcma[acmag] = 0.5
alter @vina[acmag] = 0.5
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run references = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vcma[acmag] = 0
alter @vina[acmag] = 0

* vc TO THE OUTPUT
* A current into vc gives the output's response to vc's voltage with every source quiet.
alter @ivca[acmag] = 1u
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run vc_probe = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @ivca[acmag] = 0

* COPY B, FIXED AND DERIVED REFERENCES
alter @vsupb[acmag] = 1
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run ideal_fixed = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
alter @vcmb[acmag] = 0.5
alter @vinb[acmag] = 0.5
ac lin 1 159k 159k
let out_a = v(vout_a) - v(vcm_a)
let out_b = v(vout_b) - v(vcm_b)
echo "run ideal_derived = 1"
print real(out_a) imag(out_a) real(v(vc_a)) imag(v(vc_a)) real(out_b) imag(out_b)
.endc
.end
