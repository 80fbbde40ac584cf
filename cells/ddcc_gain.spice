.subckt ddcc_gain vdda vssa y1 y2 y3 x xs z ib

* BIAS
xmb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc pb ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as the folding sources and X/Z tops
xme pc ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf pc pc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode sets the cascode gate low enough for the sources

* TAILS
xta ta ib vssa vssa sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ one tail per side, so the degeneration resistor carries no DC
xtc tc ib vssa vssa sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
xtb tb ib vssa vssa sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ long for output resistance, vdsat under 80 mV at ss_cold for the low common mode of the Y3/X pair
xtd td ib vssa vssa sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58

* INPUT PAIRS
* Each side sits in its own p-well on deep n-well with the body on its source, so the
* common-mode swing of the Y3/X pair leaves the slope factor, and with it gm, unchanged.
xa1a fr y1 ta ta sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa1b fr y1 ta ta sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2a fl y2 tc tc sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2b fl y2 tc tc sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3a fr y3 tb tb sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ weak inversion, common-centroid quad with its partner
xb3b fr y3 tb tb sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4a fl xs td td sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4b fl xs td td sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* DEGENERATION
* The Y3/X pair carries the whole output swing as common mode, which moves its tail current and
* so its gm. The resistors set part of each pair's transconductance, which keeps that modulation
* out of the X2 tracking error that the Z2 loop multiplies by nine.
xra ta tc vssa sky130_fd_pr__res_high_po w=1 l=50 $ 16 kohm, near 1/gm of one side, since more costs X2 phase margin
xrb tb td vssa sky130_fd_pr__res_high_po w=1 l=50

* FOLDING SOURCES
xsla fl pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xslb fl pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsra fr pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrb fr pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODES
xcl nd pc fl vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcr na pc fr vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR
xml nd nd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the X/Z drivers, so na rests at nd
xmr na nd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
xrz na nc vssa sky130_fd_pr__res_high_po w=1 l=75 $ a longer one leaves a pole with the driver gates near wu2 at ss_cold
xcc nc x sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ scaled with the degenerated pairs to keep wu2

* X STAGE
xpxa x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxb x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxc x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxd x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxe x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnxa x na sxa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units each side, common-centroid with the other stage
xkxa sxa ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ triode degeneration sets the X/Z copy ratio, and its current limit keeps x and z out of the low latch
xnxb x na sxb vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkxb sxb ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnxc x na sxc vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkxc sxc ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnxd x na sxd vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkxd sxd ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnxe x na sxe vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkxe sxe ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Z COPY
xpza z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzb z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzc z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzd z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpze z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnza z na sza vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkza sza ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnzb z na szb vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkzb szb ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnzc z na szc vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkzc szc ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnzd z na szd vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkzd szd ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnze z na sze vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkze sze ib vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

.ends ddcc_gain
