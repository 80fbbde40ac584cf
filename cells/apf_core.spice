.subckt apf_core vdda vssa vin vcm vc x1 xs1 x2 xs2 z2 y3 ib_int ib_gain
* Each DDCC's X and its sense XS, and DDCC2's Z and Y3, are joined in the level above, so a
* loop bench can open each loop outside the core.

* DDCC1
xd1 vdda vssa vin vc vin x1 xs1 vc ib_int ddcc_int

* DDCC2
xd2 vdda vssa vc vin y3 x2 xs2 z2 ib_gain ddcc_gain

* R1
xr1 x1 vcm vssa sky130_fd_pr__res_high_po w=1.41 l=436.3 $ 100.6 kohm at tt, centres the code range between the two tightest crossings

* R2 AND R3 UNITS
xr2a x2 r2_1 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52 $ 1.0 kohm unit shared with R3 for interdigitation; 2.85 um wide for 0.6 % matching a unit
xr2b r2_1 r2_2 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2c r2_2 r2_3 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2d r2_3 r2_4 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2e r2_4 r2_5 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2f r2_5 r2_6 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2g r2_6 r2_7 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2h r2_7 r2_8 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2i r2_8 r2_9 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2j r2_9 r2_10 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2k r2_10 r2_11 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2l r2_11 r2_12 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2m r2_12 r2_13 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2n r2_13 r2_14 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2o r2_14 r2_15 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2p r2_15 r2_16 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2q r2_16 r2_17 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2r r2_17 r2_18 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2s r2_18 r2_19 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2t r2_19 r2_20 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr2u r2_20 vcm vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3a z2 r3_1 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52 $ 19 units against 21 set K = 10.5 for a copy gain of 1, which centres the gain of 20 dB between the corners
xr3b r3_1 r3_2 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3c r3_2 r3_3 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3d r3_3 r3_4 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3e r3_4 r3_5 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3f r3_5 r3_6 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3g r3_6 r3_7 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3h r3_7 r3_8 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3i r3_8 r3_9 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3j r3_9 r3_10 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3k r3_10 r3_11 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3l r3_11 r3_12 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3m r3_12 r3_13 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3n r3_13 r3_14 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3o r3_14 r3_15 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3p r3_15 r3_16 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3q r3_16 r3_17 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3r r3_17 r3_18 vssa sky130_fd_pr__res_high_po w=2.85 l=7.52
xr3s r3_18 vcm vssa sky130_fd_pr__res_high_po w=2.85 l=7.52

* CZ
xcz z2 vcm sky130_fd_pr__cap_mim_m3_1 w=32.02 l=32.02 $ R3 Cz about 1.3 g R2 Cx, with Cc, xcx and the Y3/X gates in Cx

* COMMON-MODE BALANCE
* xcb1 and xcb3 give x1 the vssa- and vdda-referred capacitance that vc carries in DDCC2's Y1 gates
* and the bank's plates, so a ripple on either rail leaves little net Z1 current in the bank. xcx
* evens out the vssa-referred capacitance of the X2 and Z2 sides for references taken from half the
* supply. The three were sized together on the extracted core for the worst of both reference
* cases at the CI corners and the two low-supply, hot crossings with low passives, each against the
* kit's model rather than the extraction's larger value, so they also absorb the drawn wiring's
* difference between the X and Z sides.
xcb1 x1 vssa sky130_fd_pr__cap_mim_m3_1 w=7.639 l=7.639
xcb3 x1 vdda sky130_fd_pr__cap_mim_m3_1 w=4.676 l=4.676
xcx x2 vssa sky130_fd_pr__cap_mim_m3_1 w=11.787 l=11.787

.ends apf_core
