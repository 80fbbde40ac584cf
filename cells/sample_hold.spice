.subckt sample_hold vdda vssa in hold trk trk_n

* SWITCH
XSN in trk hold vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, since mid-rail leaves 0.81 V of drive at ss_cold
XSP in trk_n hold vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the n width for the top of the swing

* CHARGE DUMMIES
XDN hold trk_n hold vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half size takes the hold side's share
XDP hold trk hold vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HOLD CAPACITOR
XCH hold vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.000 pF at tt with the 0.15 um edge term

* WIRING ESTIMATES
* Every node of the cell is a port, so these are the straps inside the cell only.
cw_in in vssa 2f $ switch sources to the cell's edge
cw_hold hold vssa 3f $ switch drains, both dummies and the capacitor's top plate

.ends sample_hold
