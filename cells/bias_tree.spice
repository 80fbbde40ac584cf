.subckt bias_tree vdda vssa ibias ib_int ib_gain ib_buf ib_cmp

* INPUT DIODE
xnd1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units share the 10 uA
xnd2 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS REFERENCE
xnr pref ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, 5 uA into the PMOS reference
xpr pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for output resistance and matching
cw pref vssa 20f $ wire

* OUTPUT BRANCHES
xpi ib_int pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same unit as the reference, 5 uA a block
xpg ib_gain pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb ib_buf pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc ib_cmp pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias_tree
