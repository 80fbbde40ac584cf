.subckt comparator vdda vssa inp inn strobe ib dec

* BIAS
XBD ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT3 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT4 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PREAMP PAIR
XPA1 preamp_n inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2 a side, 1.5 mV sigma
XPA2 preamp_n inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB1 preamp_p inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB2 preamp_p inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PREAMP LOADS
XRA vdda preamp_n vssa sky130_fd_pr__res_high_po w=0.69 l=168 $ 80 kohm drops the latch inputs to about vdda - 0.8 V
XRB vdda preamp_p vssa sky130_fd_pr__res_high_po w=0.69 l=168

* STRONGARM LATCH
XLT latch_tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLI1 d1 preamp_p latch_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long lvt pair keeps gm/I up at the latch input level
XLI2 d1 preamp_p latch_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLI3 d2 preamp_n latch_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLI4 d2 preamp_n latch_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN1 latch_n latch_p d1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled offset is what the preamp gain divides
XLN2 latch_n latch_p d1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN3 latch_p latch_n d2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4 latch_p latch_n d2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1 latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP3 latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP4 latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH RESET
XLR1 latch_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLR2 latch_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLR3 d1 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLR4 d2 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH OUTPUT INVERTERS
XIA1 latch_set latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal loads on both latch nodes, whatever the SR state
XIA2 latch_set latch_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIB1 latch_reset latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB2 latch_reset latch_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
XSA1 stack_a latch_reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA2 q qb stack_a vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA3 q latch_reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSA4 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSB1 stack_b latch_set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB2 qb q stack_b vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB3 qb latch_set vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSB4 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT
XOP dec qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON dec qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOD q_dummy q vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy load balances q against qb
XOE q_dummy q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRING ESTIMATES
cw_tail tail vssa 3f $ tail row to both preamp pairs
cw_preamp_n preamp_n vssa 4f $ pair drains to the 168 um load resistor and the latch gates
cw_preamp_p preamp_p vssa 4f
cw_latch_tail latch_tail vssa 2f $ 8 um switch to both input pairs
cw_d1 d1 vssa 1f $ local drain straps
cw_d2 d2 vssa 1f
cw_latch_n latch_n vssa 2f $ equal on both latch nodes, so the wire adds no offset
cw_latch_p latch_p vssa 2f
cw_latch_set latch_set vssa 1f $ inverters to the SR latch
cw_latch_reset latch_reset vssa 1f
cw_stack_a stack_a vssa 0.5f $ shared diffusion, short strap
cw_stack_b stack_b vssa 0.5f
cw_q q vssa 1f $ SR latch to the output stage and its dummy
cw_qb qb vssa 1f
cw_q_dummy q_dummy vssa 0.5f

.ends comparator
