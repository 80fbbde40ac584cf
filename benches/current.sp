ocaqps supply current while calibrating
* The logic is its routed gate netlist in sky130_fd_sc_hd cells, which make gates writes under build/
* and the deck reads through $ROOT. The current is averaged over periods 4 to 6, inside the
* calibration's settle wait at code 16. A run on to the search frames takes over 20 minutes with the
* logic at transistor level, and the bank's drivers switch only once a frame there.
.param fexc=159k amp=20m cal=1 code=16 code_late=16 t_late=1 t_rst={0.875/fexc} servo_skew=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vcm vcm_src 0 {vdd/2}
vindc vin_dc 0 {vdd/2}
ibias vdda ibias 10u

.include $ROOT/build/logic/ocaqps_ctrl_gates.spice
.include $ROOT/cells/apf_core.spice
.include $ROOT/cells/ocaqps.spice
.include $ROOT/benches/chain.inc

* The default truncation tolerance let 0.5 ns steps cross the flops' clock edges, and the quadrant
* counter then missed edges in the gate netlist.
.option trtol=1 klu

.control
set num_threads=1
save i(vdda) i(vccd) v(vccd) v(xdut.trk_in) v(xdut.stb_in)
let period = 1/159e3
let tfrom = 4*period
let tstop = 6*period
tran 5n $&tstop 0 10n
let vmid = 0.5*v(vccd)[0]
let trk_rise2 = 0
let stb_rise2 = 0

* LIVE LOGIC
* The logic's registers raise trk just after a 0 degree edge and stb just after a 270 degree edge,
* once a frame at least. A dead clock, a held reset or a slipped quadrant leaves a measure without
* its second rise or puts that rise off its edge, and the run then stops without a figure. A failed
* measure keeps the zero set here.
meas tran trk_rise2 when v(xdut.trk_in)=$&vmid rise=2 from=$&tfrom
meas tran stb_rise2 when v(xdut.stb_in)=$&vmid rise=2 from=$&tfrom
let trk_phase = trk_rise2/period - floor(trk_rise2/period)
let stb_phase = stb_rise2/period - floor(stb_rise2/period) - 0.75
let late = 20n/period
if trk_rise2 < tfrom or stb_rise2 < tfrom or trk_phase > late or stb_phase < 0 or stb_phase > late
  echo "error: trk or stb does not rise twice in the window at its clock edge"
  quit 1
end

* SUPPLY CURRENT
meas tran analog avg i(vdda) from=$&tfrom to=$&tstop
meas tran digital avg i(vccd) from=$&tfrom to=$&tstop
let analog_ua = -1e6*analog
let digital_ua = -1e6*digital
let total_ua = analog_ua + digital_ua
echo "idd_analog_ua = $&analog_ua"
echo "idd_digital_ua = $&digital_ua"
echo "idd_ua = $&total_ua"
.endc
.end
