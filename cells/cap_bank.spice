.subckt cap_bank vdda vssa vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n

* FIXED PART
* Eight units of 0.4375 pF (3.5 pF) set the span to 3.5 to 9.5 pF, a ratio of 2.7. Over mismatch that
* is about what the range needs to cross 90 degrees with 3 sigma to spare at both tightest crossings
* (code 0 at ss, 1.62 V, 70 C with the passives high, code 31 at ff, 1.98 V, 0 C with them low).
XCF1 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64 $ 0.4375 pF at tt with the 0.15 um edge term
XCF2 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
XCF3 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
XCF4 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
XCF5 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
XCF6 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
XCF7 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
XCF8 vc vcm sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64

* BIT 0, ONE UNIT
XC0U1 vc plate0 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686 $ 0.1935 pF at tt with the 0.15 um edge term
XS0N plate0 c0 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XS0P plate0 c0_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
CW0 plate0 vssa 2f $ wire

* BIT 1, TWO UNITS
XC1U1 vc plate1 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC1U2 vc plate1 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XS1N plate1 c1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS1P plate1 c1_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
CW1 plate1 vssa 3f $ wire

* BIT 2, FOUR UNITS
XC2U1 vc plate2 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC2U2 vc plate2 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC2U3 vc plate2 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC2U4 vc plate2 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XS2N plate2 c2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2P plate2 c2_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CW2 plate2 vssa 4f $ wire

* BIT 3, EIGHT UNITS
XC3U1 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC3U2 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC3U3 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC3U4 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC3U5 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC3U6 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC3U7 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC3U8 vc plate3 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XS3N plate3 c3 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS3P plate3 c3_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
CW3 plate3 vssa 5f $ wire

* BIT 4, SIXTEEN UNITS
XC4U1 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U2 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U3 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U4 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U5 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U6 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U7 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U8 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U9 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U10 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U11 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U12 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U13 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U14 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U15 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XC4U16 vc plate4 sky130_fd_pr__cap_mim_m3_1 w=9.686 l=9.686
XS4N plate4 c4 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.7 kohm at ss_cold with its source at vcm
XS4P plate4 c4_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
CW4 plate4 vssa 6f $ wire

* HALF UNIT
* Switched in during the search only, so that the final code is the nearest one.
XCHU1 vc plateh sky130_fd_pr__cap_mim_m3_1 w=6.805 l=6.805 $ 0.0968 pF at tt with the 0.15 um edge term
XSHN plateh ch vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XSHP plateh ch_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
CWH plateh vssa 2f $ wire

.ends cap_bank
