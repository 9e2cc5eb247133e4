* R-2R current ladder with feedback resistor

.subckt ladder vrefl vcm iout vdac b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vssa

* A unit resistor is 134 kohm (0.075% sigma) of res_high_po_1p41, drawn as two strips of 289.4 um
* joined at one end. The two heads make the pair equal to one 580 um strip at tt. Each strip is its
* own instance so that every drawn segment draws its own mismatch. R is two units, 2R is four.
* The 1.41 um width buys the area that holds DNL under 0.3 LSB; 0.35 um units gave 0.43 LSB.

* series chain from vrefl down to tap0
xrs7a1 vrefl rs7a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs7a2 rs7a_mid s7m vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs7b1 s7m rs7b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs7b2 rs7b_mid tap6 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs6a1 tap6 rs6a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs6a2 rs6a_mid s6m vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs6b1 s6m rs6b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs6b2 rs6b_mid tap5 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs5a1 tap5 rs5a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs5a2 rs5a_mid s5m vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs5b1 s5m rs5b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs5b2 rs5b_mid tap4 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs4a1 tap4 rs4a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs4a2 rs4a_mid s4m vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs4b1 s4m rs4b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs4b2 rs4b_mid tap3 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs3a1 tap3 rs3a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs3a2 rs3a_mid s3m vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs3b1 s3m rs3b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs3b2 rs3b_mid tap2 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs2a1 tap2 rs2a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs2a2 rs2a_mid s2m vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs2b1 s2m rs2b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs2b2 rs2b_mid tap1 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs1a1 tap1 rs1a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs1a2 rs1a_mid s1m vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs1b1 s1m rs1b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrs1b2 rs1b_mid tap0 vssa sky130_fd_pr__res_high_po_1p41 l=289.4

* bit legs, 2R each
xrl7a1 vrefl rl7a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl7a2 rl7a_mid leg7a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl7b1 leg7a rl7b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl7b2 rl7b_mid leg7b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl7c1 leg7b rl7c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl7c2 rl7c_mid leg7c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl7d1 leg7c rl7d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl7d2 rl7d_mid leg7 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6a1 tap6 rl6a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6a2 rl6a_mid leg6a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6b1 leg6a rl6b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6b2 rl6b_mid leg6b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6c1 leg6b rl6c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6c2 rl6c_mid leg6c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6d1 leg6c rl6d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl6d2 rl6d_mid leg6 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5a1 tap5 rl5a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5a2 rl5a_mid leg5a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5b1 leg5a rl5b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5b2 rl5b_mid leg5b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5c1 leg5b rl5c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5c2 rl5c_mid leg5c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5d1 leg5c rl5d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl5d2 rl5d_mid leg5 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4a1 tap4 rl4a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4a2 rl4a_mid leg4a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4b1 leg4a rl4b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4b2 rl4b_mid leg4b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4c1 leg4b rl4c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4c2 rl4c_mid leg4c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4d1 leg4c rl4d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl4d2 rl4d_mid leg4 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3a1 tap3 rl3a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3a2 rl3a_mid leg3a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3b1 leg3a rl3b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3b2 rl3b_mid leg3b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3c1 leg3b rl3c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3c2 rl3c_mid leg3c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3d1 leg3c rl3d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl3d2 rl3d_mid leg3 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2a1 tap2 rl2a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2a2 rl2a_mid leg2a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2b1 leg2a rl2b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2b2 rl2b_mid leg2b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2c1 leg2b rl2c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2c2 rl2c_mid leg2c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2d1 leg2c rl2d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl2d2 rl2d_mid leg2 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1a1 tap1 rl1a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1a2 rl1a_mid leg1a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1b1 leg1a rl1b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1b2 rl1b_mid leg1b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1c1 leg1b rl1c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1c2 rl1c_mid leg1c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1d1 leg1c rl1d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl1d2 rl1d_mid leg1 vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0a1 tap0 rl0a_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0a2 rl0a_mid leg0a vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0b1 leg0a rl0b_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0b2 rl0b_mid leg0b vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0c1 leg0b rl0c_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0c2 rl0c_mid leg0c vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0d1 leg0c rl0d_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrl0d2 rl0d_mid leg0 vssa sky130_fd_pr__res_high_po_1p41 l=289.4

* termination leg, 2R
xrta1 tap0 rta_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrta2 rta_mid terma vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrtb1 terma rtb_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrtb2 rtb_mid termb vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrtc1 termb rtc_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrtc2 rtc_mid termc vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrtd1 termc rtd_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrtd2 rtd_mid term vssa sky130_fd_pr__res_high_po_1p41 l=289.4

* feedback resistor Rf = R
xrfa1 vdac rfa_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrfa2 rfa_mid rfm vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrfb1 rfm rfb_mid vssa sky130_fd_pr__res_high_po_1p41 l=289.4
xrfb2 rfb_mid iout vssa sky130_fd_pr__res_high_po_1p41 l=289.4

* steer each leg to iout (bK high) or to the dump bus (bnK high)
xmo7 iout b7 leg7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd7 vcm bn7 leg7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmo6 iout b6 leg6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd6 vcm bn6 leg6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmo5 iout b5 leg5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd5 vcm bn5 leg5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmo4 iout b4 leg4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd4 vcm bn4 leg4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmo3 iout b3 leg3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd3 vcm bn3 leg3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmo2 iout b2 leg2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd2 vcm bn2 leg2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmo1 iout b1 leg1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd1 vcm bn1 leg1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmo0 iout b0 leg0 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V
xmd0 vcm bn0 leg0 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 230 ohm at ss, -40 C, 3.0 V

* Terminate through a copy of the LSB switch pair with both sides on vcm. Exactly one of
* the pair conducts, so the leg sees one closed LSB switch without a vdda gate drive.
xmta vcm b0 term vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmo0
xmtb vcm bn0 term vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmd0

.ends ladder
