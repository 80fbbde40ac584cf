DDCC X and Z loop margins and the output buffer's loop, with the top-level loads
vsup vdda 0 {vdd}
.include $ROOT/cells/apf_core.spice

* ANALOG CHAIN
* The drivers hold code 16 with the hold switch tracking.
.include $ROOT/benches/open_chain.inc
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 20
vin vin_src 0 {vdd/2}
rin vin_src vin 1k
xchain vdda vin vcm x1 xs1 x2 xs2 z2 y3 vout vc 0 0 0 0 vdda vdda open_chain

* ONE CHAIN, FIVE AC RUNS
* Every break below is a source of zero volts or amperes at DC, or a resistor switched between
* 1 mohm and 1e15 ohm, so all five runs share the chain's operating point and only their AC
* settings differ. One chain instead of one a run keeps the operating point a chain's size: six
* chains in one netlist took 14 times a chain's time per Newton iteration.

* X LOOPS, DOUBLE INJECTION AT THE JOIN
* Each X loop is read at the join of the X output and its XS sense input, with the join left closed:
* a series voltage source there (Tv = -v(X)/v(XS)) and, in a second run, a current source with a
* zero-volt probe (Ti = -i(probe)/(i(probe) + i(inj)), the probe carrying the X side's current into
* the join). T = (Tv Ti - 1)/(Tv + Ti + 2) keeps the loading on both sides of the join, so the XS
* input's gates load X as they do on the chip.
vinj1 j1 x1 dc 0 ac 0
vprobe1 j1 xs1 dc 0
iinj1 0 xs1 dc 0 ac 0
vinj2 j2 x2 dc 0 ac 0
vprobe2 j2 xs2 dc 0
iinj2 0 xs2 dc 0 ac 0

* vc HOLD FOR THE X1 LOOP
* DDCC1's Y2 is joined to vc inside apf_core, so the R1 C integrator loop would stay closed and turn
* the X1 loop's phase by a whole turn below its crossing. 1 F holds vc at AC ground when rvch is
* 1 mohm and leaves its DC free; at 1e15 ohm vc is free.
cvc vc vch 1
rvch vch 0 1e15

* Y3: JOINED TO z2, OR HELD AT z2's DC WITH THE Z2 TEST SOURCE ON TOP
* ry joins Y3 to z2 for the X1 runs. For the X2 and Z2 runs ry opens and rye closes, and Y3 follows
* z2's DC through a 1e9 s low-pass and a unity VCVS, so the Z2 loop is open at AC and vinjy rides on
* that hold. The low-pass is 1 ohm and 1e9 F behind a unity VCVS, which leaves z2 unloaded; a
* 1e9 ohm low-pass on z2 took three times the Newton iterations to find the operating point. An
* inductor hold gave broken results at ss_cold once vc was open.
ry z2 y3 1e-3
elp lp_in 0 z2 0 1
rlp lp_in lp 1
clp lp 0 1e9
ey3 yh injy lp 0 1
vinjy injy 0 dc 0 ac 0
rye yh y3 1e15

.option klu
.csparam vin_mid={vdd/2}
.csparam vin_low={vdd/2 - 0.02}

.control
set num_threads=1
save v(x1) v(xs1) v(x2) v(xs2) v(vout) v(z2) v(y3) v(vcm) i(vprobe1) i(vprobe2)

* LATCHED-STATE GUARD
* A latched or saturated operating point voids every figure. vin 20 mV below vcm puts the output
* about 0.2 V below vcm, where the latched state lies. The slow DC servo takes most of that back at
* DC, so the guard accepts vx2 from vcm - 0.25 V to vcm + 0.05 V there.
op
let dev = abs(v(x2) - v(vcm)) + abs(v(vout) - v(x2))
if dev > 0.15
  echo "xloop: operating point away from vcm, vx2 is latched or saturated"
  quit 1
end
alter @vin[dc] = $&vin_low
op
let dev_low = abs(v(x2) - v(vcm) + 0.1) + abs(v(vout) - v(x2))
let low = (v(x2) - v(vcm))*1e3
echo "low_common_mode_mv = $&low"
if dev_low > 0.15
  echo "xloop: operating point away from vcm with vin 20 mV low, vx2 is latched or saturated"
  quit 1
end
alter @vin[dc] = $&vin_mid

* X1: vc held, Y3 joined to z2
alter rvch = 1e-3
alter @vinj1[acmag] = 1
ac dec 40 1k 1g
let tv1 = -v(x1)/v(xs1)
set x1v = $curplot
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 1k 1g
let ti1 = -i(vprobe1)/(i(vprobe1) + 1)
set x1i = $curplot
alter @iinj1[acmag] = 0

* X2 AND THE BUFFER: vc free, Y3 held
* The follower's pair takes in minus out, so the buffer's loop gain is H/(1 - H) of the closed-loop
* response from vx2 to vout. The tail's common-mode path is left out.
alter rvch = 1e15
alter ry = 1e15
alter rye = 1e-3
alter @vinj2[acmag] = 1
ac dec 40 1k 1g
let tv2 = -v(x2)/v(xs2)
let hb = v(vout)/v(x2)
set x2v = $curplot
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 1k 1g
let ti2 = -i(vprobe2)/(i(vprobe2) + 1)
set x2i = $curplot
alter @iinj2[acmag] = 0

* Z2: vc free, Y3 held with the test source on top
alter @vinjy[acmag] = 1
ac dec 40 1k 1g
let gz = v(z2)/v(y3)

* LOOP GAINS, gathered from the five runs' plots
let t1 = ({$x1v}.tv1*{$x1i}.ti1 - 1)/({$x1v}.tv1 + {$x1i}.ti1 + 2)
let t2 = ({$x2v}.tv2*{$x2i}.ti2 - 1)/({$x2v}.tv2 + {$x2i}.ti2 + 2)
let tb = {$x2v}.hb/(1 - {$x2v}.hb)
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
