apf_core gain and lag at 159 kHz with the bank at code 16
vsup vdda 0 {vdd}

* REFERENCES AND INPUT
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 20
vsig vin_s 0 dc {vdd/2} ac 1
rsig vin_s vin 1k
ibias vdda ibias 10u
rbias vdda ibias 10meg

* CORE AND ITS LOADS
* The loop ports are joined as in the top level.
xbias vdda 0 ibias ib_int ib_gain ib_buf ib_cmp bias_tree
xdut vdda 0 vin vcm vc x1 x1 x2 x2 z2 z2 ib_int ib_gain apf_core
xbank vc vcm sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4 $ the bank at code 16
xbuf vdda 0 x2 vout ib_buf out_buf
cload vout 0 2p
xhold vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include $ROOT/cells/bias_tree.spice
.include $ROOT/cells/out_buf.spice

.control
set num_threads=1
op
let x2_dc_mv = 1000*(v(x2) - v(vcm))
print x2_dc_mv
* A locked DDCC2 still shows about 20 dB here, so no gain is given away from the working point.
if abs(x2_dc_mv) > 150
  echo "x2 is not at its working point"
  quit 1
end
ac lin 1 159k 159k
let gain_db = db(mag(v(x2)/v(vin)))
let lag_deg = -180/pi*cph(v(x2)/v(vin))
if lag_deg < 0
  let lag_deg = lag_deg + 360
end
print gain_db lag_deg
.endc
.end
