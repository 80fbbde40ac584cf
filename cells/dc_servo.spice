.subckt dc_servo_injector vdda vssa vint vcm z2 ibias pb

* CASCODE BIAS
xnc pcas ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc pcas pcas vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output mirrors 0.3 V below vdda
xpn ncas pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn ncas ncas nstack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a stack of two, which holds the output sink 0.3 V above vssa
xnm nstack ncas vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INJECTOR
* A degenerated pair against vcm. Each side's current is mirrored to the output, one through a sink,
* so the output is their difference and the 1 uA tail bounds it.
xta st ibias vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA, one tail so that either side can take all of it
xia ga vint sa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, since its gate-to-body capacitance unbalances vint against vcm
xib gb vcm sb vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra sa st vssa sky130_fd_pr__res_high_po w=0.69 l=242 $ 114 kohm a side, so the loop gain follows R3
xrb sb st vssa sky130_fd_pr__res_high_po w=0.69 l=242

* INJECTOR MIRRORS
* About 0.2 V of overdrive at 0.5 uA keeps their current noise into z2 low and leaves room for 1 uA.
xla ga ga vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb gb gb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoa pa ga vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xka z2 pcas pa vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob pn gb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkb nd pcas pn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded like the output, so vdda moves neither copy
xnd nd nd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno no nd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn z2 ncas no vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRING ESTIMATES
cw_z2 z2 vssa 2f $ 30 um of met2 to the core
.ends dc_servo_injector

.subckt dc_servo vdda vssa vout vcm z2 fast ibias skew=0

* SPEED INPUT
xva fast_n fast vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvb fast_n fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* The cascode's gate is vcm, so the tails stay off until the references arrive. Without it the
* integrator winds up by about 200 mV while vcm is late and releases it into vout once vcm is up.
xnb nb ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA from the chip's bias line
xng pb vcm nb vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT FILTER
* The pole sits at 159 kHz, so the pair sees the excitation at 0.7 of its level. A slower filter
* spreads the core's own start-up transient past the pair's clipping, and the integrator then takes
* in more of it and undershoots for tens of us.
xrf vout vf vssa sky130_fd_pr__res_high_po w=0.35 l=135 $ 125 kohm
xcf vf vcm sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF

* SENSE TAILS
xts ts pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, always on
xtf tf pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast, about 26 times the slow tail; wider soaks up more of the core's own start
xsw ts fast_n tf vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE PAIR
* The wells sit on vdda. Body effect lifts ts, which leaves vint room above vcm for the injector's
* full current.
* skew widens the vout side only in the shifted distortion runs, which need a known servo offset.
xsa vint vf ts vdda sky130_fd_pr__pfet_01v8_lvt w={8*(1 + skew)} l=4 ad={2.32*(1 + skew)} as={2.32*(1 + skew)} pd={2*8*(1 + skew) + 0.58} ps={2*8*(1 + skew) + 0.58} $ 32 um2 a side for the residual offset
xsb sd vcm ts vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SENSE MIRROR
* The stacked diodes put sd near vint, so both halves of the pair and the mirror see alike drain voltages.
xma ka ka vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb kb ka vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca sd sd ka vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb vint sd kb vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INTEGRATOR
* The capacitor returns to vcm, the injector's reference, so vint follows vcm's ripple.
xci vint vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF

* INJECTOR
xinj vdda vssa vint vcm z2 ibias pb dc_servo_injector

* WIRING ESTIMATES
cw_fast fast vssa 3f
cw_vf vf vssa 2f
cw_vint vint vssa 3f $ under 0.1 % of the integrator
cw_nb nb vssa 1f
.ends dc_servo
