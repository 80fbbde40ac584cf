* Detector fixture shared by the detector and flip benches. The deck supplies the parameters lag, h3
* and per.

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 20

* SYNTHETIC OUTPUT
* 200 mV fundamental lagging by lag, plus a third harmonic in quadrature scaled by h3
vfund s1 vcm sin(0 0.2 159k 0 0 {-lag})
vharm s2 s1 sin(0 {0.2*h3} 477k 0 0 {90-3*lag})
rsrc s2 vout 200
cload vout 0 2p

* LOGIC OUTPUTS
* 50% points sit exactly on the 0, 90 and 270 degree edges
vtrk trks 0 pulse(0 {vdd} 0 0.5n 0.5n {per/4-0.75n} {per})
rtrk trks trk_in 1k
vstb stbs 0 pulse(0 {vdd} {3*per/4-0.25n} 0.5n 0.5n {per/4-0.5n} {per})
rstb stbs stb_in 1k
ibias vdda ib dc 5u
rbias vdda ib 5meg

* DEVICE UNDER TEST
xdrv vccd 0 0 0 0 0 0 0 trk_in stb_in c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n trk trk_n strobe soft soft_n firm firm_n drivers
xsh vdda 0 vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdda 0 hold vout strobe ib dec comparator
cwhold hold 0 5f $ wire
cwdec dec 0 5f $ wire and logic input
