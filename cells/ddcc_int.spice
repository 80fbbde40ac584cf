.subckt ddcc_int vdda vssa y1 y2 y3 x xs z ib

* BIAS
xmb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* TAILS
* Two units a tail, drawn common-centroid about the bias diode
xtaa ta ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtab ta ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtba tb ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtbb tb ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INPUT PAIRS
xa1a na y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa1b na y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa1c na y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa1d na y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2a nb y2 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2b nb y2 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2c nb y2 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2d nb y2 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3a na y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3b na y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3c na y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3d na y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4a nb xs tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4b nb xs tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4c nb xs tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4d nb xs tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ROW DUMMIES
xdma vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdmb vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* MIRROR LOAD
xlaa nb nb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlab nb nb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlba na nb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlbb na nb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COMPENSATION
xrz na nc vssa sky130_fd_pr__res_high_po w=1.41 l=42.3
xcc nc vdda sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ shunt to vdda, no Miller cap whose current Z would copy into the bank; sized for the X loop into R1 and the XS gates

* X STAGE
xpx x na vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA at the mirror's current density
xnx x ib vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA, the bias diode's L

* Z COPY
xpz z na vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnz z ib vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends ddcc_int
