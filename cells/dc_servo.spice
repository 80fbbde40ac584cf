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
* The cascode's gate is vcm, delayed by about 4 us, so the tails stay off until the references have
* arrived and the core's own start-up step has passed. Without the cascode the integrator winds up
* against a dead core while vcm is late, and without the delay it takes in the core's step.
xrd vcm vcmd vssa sky130_fd_pr__res_high_po w=0.35 l=1080 $ 1 Mohm
xcd vcmd vssa sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF
xnb nb ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA from the chip's bias line
xng pb vcmd nb vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT FILTERS
* The slow pair's pole sits at 159 kHz, so it sees the excitation at 0.7 of its level. The fast
* pair's pole is three times higher, which keeps the fast loop's margin and lets the excitation
* slow the fast loop (its time constant must stay above 4 us with the excitation on).
xrf vout vf vssa sky130_fd_pr__res_high_po w=0.35 l=135 $ 125 kohm
xcf vf vcm sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF
xrff vout vff vssa sky130_fd_pr__res_high_po w=0.35 l=135 $ 125 kohm
xcff vff vcm sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5 $ 2.7 pF

* SLOW TRANSCONDUCTOR
* Always on, at the slow speed's current, so no node of it moves when the speed changes.
xts ts pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 7 nA

* The wells sit on vdda. Body effect lifts ts, which leaves vint room above vcm for the injector's
* full current.
* skew widens the vout side of both pairs only in the shifted distortion runs, which need a known
* servo offset at either speed.
xsa vint vf ts vdda sky130_fd_pr__pfet_01v8_lvt w={8*(1 + skew)} l=4 ad={2.32*(1 + skew)} as={2.32*(1 + skew)} pd={2*8*(1 + skew) + 0.58} ps={2*8*(1 + skew) + 0.58} $ 32 um2 a side for the residual offset
xsb sd vcm ts vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The stacked diodes put sd near vint, so both halves of the pair and the mirror see alike drain voltages.
xma ka ka vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb kb ka vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca sd sd ka vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb vint sd kb vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FAST TRANSCONDUCTOR
* On only while fast is high. Its tail is switched off and its output cut from vint together, so its
* own nodes settle or float away from the integrator.
xtf1 tf pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ two halves, 1.6 uA in all
xtf2 tf pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsw tq fast_n tf vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The pair's wells sit on its sources. With the wells on vdda the pair would leave the tail too
* little headroom at 1.62 V.
xfa fo vff tq tq sky130_fd_pr__pfet_01v8_lvt w={32*(1 + skew)} l=8 ad={9.28*(1 + skew)} as={9.28*(1 + skew)} pd={2*32*(1 + skew) + 0.58} ps={2*32*(1 + skew) + 0.58} $ long, for output resistance, so the fast loop holds its step to a few percent
xfb fd vcm tq tq sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfma fka fka vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfmb fkb fka vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfca fd fd fka vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfcb fo fd fkb vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Low-threshold halves, since at 1.62 V a minimum gate near mid-rail barely conducts.
xgn fo fast vint vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp fo fast_n vint vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR
* The capacitor returns to vcm, the injector's reference, so vint follows vcm's ripple.
xci vint vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF

* INJECTOR
xinj vdda vssa vint vcm z2 ibias pb dc_servo_injector

* WIRING ESTIMATES
cw_fast fast vssa 3f
cw_vf vf vssa 2f
cw_vff vff vssa 2f
cw_vint vint vssa 3f $ under 0.1 % of the integrator
cw_fo fo vssa 2f
cw_nb nb vssa 1f
.ends dc_servo
