.subckt out_buf vdda vssa in out ib

* BIAS
xmb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 uA, for 20 MHz into 3 pF

* INPUT PAIR
xina d1 in tail vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ lvt for headroom at vcm - 0.2 V
xinb d1 in tail vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfba out out tail vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same units as the input side
xfbb out out tail vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* MIRROR LOAD
xld d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ l=2 for matching of the mirror
xlo out d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends out_buf
