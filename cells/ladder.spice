* R-2R current ladder with feedback resistor

.subckt ladder vrefl vcm iout vdac b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vssa

* Unit resistors are res_high_po_1p41 l=580 (134 kohm, 0.075% sigma), one instance each so that
* every unit draws its own mismatch. R is two units, 2R is four. The 1.41 um width buys the area
* that holds DNL under 0.3 LSB; 0.35 um units gave 0.43 LSB.

* series chain from vrefl down to tap0
xrs7a vrefl s7m vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs7b s7m tap6 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs6a tap6 s6m vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs6b s6m tap5 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs5a tap5 s5m vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs5b s5m tap4 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs4a tap4 s4m vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs4b s4m tap3 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs3a tap3 s3m vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs3b s3m tap2 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs2a tap2 s2m vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs2b s2m tap1 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs1a tap1 s1m vssa sky130_fd_pr__res_high_po_1p41 l=580
xrs1b s1m tap0 vssa sky130_fd_pr__res_high_po_1p41 l=580

* bit legs, 2R each
xrl7a vrefl leg7a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl7b leg7a leg7b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl7c leg7b leg7c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl7d leg7c leg7 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl6a tap6 leg6a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl6b leg6a leg6b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl6c leg6b leg6c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl6d leg6c leg6 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl5a tap5 leg5a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl5b leg5a leg5b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl5c leg5b leg5c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl5d leg5c leg5 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl4a tap4 leg4a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl4b leg4a leg4b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl4c leg4b leg4c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl4d leg4c leg4 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl3a tap3 leg3a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl3b leg3a leg3b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl3c leg3b leg3c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl3d leg3c leg3 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl2a tap2 leg2a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl2b leg2a leg2b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl2c leg2b leg2c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl2d leg2c leg2 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl1a tap1 leg1a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl1b leg1a leg1b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl1c leg1b leg1c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl1d leg1c leg1 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl0a tap0 leg0a vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl0b leg0a leg0b vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl0c leg0b leg0c vssa sky130_fd_pr__res_high_po_1p41 l=580
xrl0d leg0c leg0 vssa sky130_fd_pr__res_high_po_1p41 l=580

* termination leg, 2R
xrta tap0 terma vssa sky130_fd_pr__res_high_po_1p41 l=580
xrtb terma termb vssa sky130_fd_pr__res_high_po_1p41 l=580
xrtc termb termc vssa sky130_fd_pr__res_high_po_1p41 l=580
xrtd termc term vssa sky130_fd_pr__res_high_po_1p41 l=580

* feedback resistor Rf = R
xrfa vdac rfm vssa sky130_fd_pr__res_high_po_1p41 l=580
xrfb rfm iout vssa sky130_fd_pr__res_high_po_1p41 l=580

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
