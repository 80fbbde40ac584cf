.subckt ddcc_gain vdda vssa y1 y2 y3 x xs z ib

* BIAS
* Every NMOS copy of ib has the diode's L of 8 um, except the sink limiters below.
xmb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmc pb ib vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2.5 uA, one PMOS unit
xmd pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as the folding sources and X/Z tops
xme pc ib vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ saturated with pc at 0.46 V, ss_cold
xmf pc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.14 V or more above the folding sources' saturation voltage at every corner

* HANDOVER REFERENCE
* vb is the gate drive of eight pair units at 2.5 uA, 0.29 V at ff_hot to 0.40 V at ss_cold. The
* N pair hands its tail current to the P pair near that common mode, below the working swing.
xmg vb pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmha vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ half a pair side's current density
xmhb vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmhc vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmhd vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmhe vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmhf vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmhg vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmhh vb vb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* TAILS
* Two units a tail, drawn common-centroid in one row
xtaa ta ib vssa vssa sky130_fd_pr__nfet_01v8 w=22 l=8 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 10 % above the Y3/X tails, for 6 % more Gm that makes up the X2 loop's tracking loss at 159 kHz
xtab ta ib vssa vssa sky130_fd_pr__nfet_01v8 w=22 l=8 ad=6.38 as=6.38 pd=44.58 ps=44.58
xtca tc ib vssa vssa sky130_fd_pr__nfet_01v8 w=22 l=8 ad=6.38 as=6.38 pd=44.58 ps=44.58
xtcb tc ib vssa vssa sky130_fd_pr__nfet_01v8 w=22 l=8 ad=6.38 as=6.38 pd=44.58 ps=44.58
xtba tb ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for output resistance, which keeps the tail current still as the common mode swings
xtbb tb ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtda td ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtdb td ib vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INPUT PAIRS
* The bodies sit on vssa. Wells tied to the sources gave no better THD once the P pair took the
* bottom of the swing, so the pairs need no deep n-well.
xa1a fr y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa1b fr y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa1c fr y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa1d fr y1 ta vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2a fl y2 tc vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2b fl y2 tc vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2c fl y2 tc vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xa2d fl y2 tc vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3a fr y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3b fr y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3c fr y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb3d fr y3 tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4a fl xs td vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4b fl xs td vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4c fl xs td vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb4d fl xs td vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ROW DUMMIES
xdma vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdmb vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdpa vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdpb vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* DEGENERATION
* The Y3/X pair carries the whole output swing as common mode, which moves its tail current and
* so its gm. The resistors set part of each pair's transconductance, which keeps that modulation
* out of the X2 tracking error that the Z2 loop multiplies by nine.
xra ta tc vssa sky130_fd_pr__res_high_po w=1.41 l=70 $ 16 kohm, near 1/gm of one side, since more costs X2 phase margin
xrb tb td vssa sky130_fd_pr__res_high_po w=1.41 l=70

* Y3/X HANDOVER
* When y3 and xs fall toward vb these devices take the N tails' current and mirror it into the P
* pair's tails. The Y3/X comparison keeps its transconductance down to the bottom rail, so no DC
* state exists with x and z low and the loops dead.
xeba hb vb tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xebb hb vb tb vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xeda hd vb td vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xedb hd vb td vssa sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xhb hb hb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqb qb hb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhd hd hd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqd qd hd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* P PAIR
* Each side's n-well sits on its own tail node, qb or qd.
xp3a ub y3 qb qb sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp3b ub y3 qb qb sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp4a ud xs qd qd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp4b ud xs qd qd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xrp qb qd vssa sky130_fd_pr__res_high_po w=1.41 l=70 $ same degeneration as the N pair, so gm holds through the handover

* P PAIR TURNAROUND
* The P pair's drain currents return to the folding nodes through these, with the N pair's sign.
xub ub ub vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvb fl ub vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xud ud ud vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvd fr ud vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDING SOURCES
xsla fl pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xslb fl pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xslc fl pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsld fl pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsra fr pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrb fr pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrc fr pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrd fr pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODES
xcl nd pc fl vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcr na pc fr vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR
* Long for matching. The folded cascode's output resistance lets na sit away from nd.
xmla nd nd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb nd nd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra na nd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb na nd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
xrz na nc vssa sky130_fd_pr__res_high_po w=1.41 l=150 $ 35 kohm nulling zero, more peaks the X2 loop into the Z2 loop
xcc nc x sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF against the drawn x node's 0.2 pF of wiring, 66 degrees or more

* X STAGE
* Ten 2.5 uA tops give 25 uA, which with R2 at 21 kohm limits x at vcm + 0.52 V on current
* before the tops leave saturation. Z then limits with X near either rail, and the Z2-to-Y3 loop
* gain stays below one there. The sinks limit at twice their unit current in xk.
* Every X and Z sink has its own 20 kohm, and all ten return through one node, lim, on the ten
* limiters. A sink's threshold mismatch against its Z copy then moves Z's current by an amount that
* hardly follows the signal, since the limiters' knee is common to both sides and the resistor sets
* most of each sink's transconductance. With a limiter per sink, the Z2 loop turned that error into
* about 1 % of second harmonic on ordinary mismatch samples.
xpxa x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxb x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxc x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxd x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxe x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxf x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxg x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxh x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxi x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpxj x pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnxa x na dxa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 2/4 sink's gate area on na, and W/L for transconductance against the 20 kohm
xrxa dxa lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8 $ 20 kohm, wide for 0.19 % matching, since R mismatch moves the copy ratio
xkxa lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ L = 4 um against the diode's 8 um, since a limit needs no precision
xnxb x na dxb vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxb dxb lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkxb lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnxc x na dxc vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxc dxc lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkxc lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnxd x na dxd vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxd dxd lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkxd lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnxe x na dxe vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxe dxe lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkxe lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Z COPY
xpza z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzb z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzc z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzd z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpze z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzf z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzg z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzh z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzi z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpzj z pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnza z na dza vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrza dza lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkza lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnzb z na dzb vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrzb dzb lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkzb lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnzc z na dzc vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrzc dzc lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkzc lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnzd z na dzd vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrzd dzd lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkzd lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnze z na dze vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrze dze lim vssa sky130_fd_pr__res_high_po w=1.41 l=86.8
xkze lim ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

.ends ddcc_gain
