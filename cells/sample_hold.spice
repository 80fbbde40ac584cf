.subckt sample_hold vdda vssa in hold trk trk_n soft soft_n firm firm_n

* SWITCH
XSN in trk hold vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, since mid-rail leaves 0.81 V of drive at ss_cold
XSP in trk_n hold vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the n width for the top of the swing

* SOFT START
* The hold capacitor is brought to vout in three steps so that out_buf supplies its charge as a
* small current rather than a step. The soft path closes at the strobe, where vout and the held
* level are equal at 90 degrees lag, the firm path at the 0 degree edge, and the switch 130 to 220 ns
* later onto a hold already within a few millivolts of vout.
XKN in soft soft_mid vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKP in soft_n soft_mid vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR soft_mid hold vssa sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kohm
XFN in firm firm_mid vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP in firm_n firm_mid vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFR firm_mid hold vssa sky130_fd_pr__res_high_po w=0.35 l=32 $ 30 kohm

* CHARGE DUMMIES
XDN hold trk_n hold vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half size takes the hold side's share
XDP hold trk hold vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HOLD CAPACITOR
XCH hold vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.000 pF at tt with the 0.15 um edge term

* WIRING ESTIMATES
* Straps inside the cell only, since the wires between cells are estimated in the parent.
cw_in in vssa 2f $ switch sources to the cell's edge
cw_hold hold vssa 3f $ switch drains, both dummies and the capacitor's top plate
cw_soft soft_mid vssa 1f
cw_firm firm_mid vssa 1f

.ends sample_hold
