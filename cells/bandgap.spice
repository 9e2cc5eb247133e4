* jonpzdrv bandgap reference

.subckt bandgap vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold kick gate_drive gate pd pd_b vdda vssa

* Draw the PNP core 1:8 as a 3x3 common-centroid array
xq1 vssa vssa core_a sky130_fd_pr__pnp_05v5_W3p40L3p40  ; W3p40 unit, large emitter for VBE matching
xq2 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 vssa vssa core_c sky130_fd_pr__pnp_05v5_W3p40L3p40

* Set the PTAT current with R1, 3 units of about 67 kohm (w=0.35 l=66.8)
xr1_1 core_b r1_1 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xr1_2 r1_1 r1_2 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xr1_3 r1_2 core_c vssa sky130_fd_pr__res_high_po w=0.35 l=66.8

* Scale the PTAT term with R2, 32 units and a 20 um trim segment per leg
xra_1 core_top ra_1 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_2 ra_1 ra_2 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_3 ra_2 ra_3 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_4 ra_3 ra_4 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_5 ra_4 ra_5 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_6 ra_5 ra_6 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_7 ra_6 ra_7 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_8 ra_7 ra_8 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_9 ra_8 ra_9 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_10 ra_9 ra_10 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_11 ra_10 ra_11 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_12 ra_11 ra_12 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_13 ra_12 ra_13 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_14 ra_13 ra_14 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_15 ra_14 ra_15 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_16 ra_15 ra_16 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_17 ra_16 ra_17 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_18 ra_17 ra_18 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_19 ra_18 ra_19 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_20 ra_19 ra_20 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_21 ra_20 ra_21 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_22 ra_21 ra_22 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_23 ra_22 ra_23 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_24 ra_23 ra_24 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_25 ra_24 ra_25 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_26 ra_25 ra_26 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_27 ra_26 ra_27 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_28 ra_27 ra_28 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_29 ra_28 ra_29 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_30 ra_29 ra_30 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_31 ra_30 ra_31 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_32 ra_31 ra_32 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xra_33 ra_32 core_a vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrb_1 core_top rb_1 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_2 rb_1 rb_2 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_3 rb_2 rb_3 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_4 rb_3 rb_4 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_5 rb_4 rb_5 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_6 rb_5 rb_6 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_7 rb_6 rb_7 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_8 rb_7 rb_8 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_9 rb_8 rb_9 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_10 rb_9 rb_10 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_11 rb_10 rb_11 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_12 rb_11 rb_12 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_13 rb_12 rb_13 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_14 rb_13 rb_14 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_15 rb_14 rb_15 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_16 rb_15 rb_16 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_17 rb_16 rb_17 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_18 rb_17 rb_18 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_19 rb_18 rb_19 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_20 rb_19 rb_20 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_21 rb_20 rb_21 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_22 rb_21 rb_22 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_23 rb_22 rb_23 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_24 rb_23 rb_24 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_25 rb_24 rb_25 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_26 rb_25 rb_26 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_27 rb_26 rb_27 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_28 rb_27 rb_28 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_29 rb_28 rb_29 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_30 rb_29 rb_30 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_31 rb_30 rb_31 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_32 rb_31 rb_32 vssa sky130_fd_pr__res_high_po w=0.35 l=66.8
xrb_33 rb_32 core_b vssa sky130_fd_pr__res_high_po w=0.35 l=20

* Divide core_top down to 1.20 V
* The zero-drift level of this core is about 1.23 V. The divider brings it to 1.20 V and leaves
* vbg about 140 kohm from a loop-held node, which settles the 100 pF ATEST load well inside 100 us.
xrx_1 core_top rx_1 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xrx_2 rx_1 vbg vssa sky130_fd_pr__res_high_po w=0.35 l=12
xry_1 vbg ry_1 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_2 ry_1 ry_2 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_3 ry_2 ry_3 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_4 ry_3 ry_4 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_5 ry_4 ry_5 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_6 ry_5 ry_6 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_7 ry_6 ry_7 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_8 ry_7 ry_8 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_9 ry_8 ry_9 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_10 ry_9 ry_10 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_11 ry_10 ry_11 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_12 ry_11 ry_12 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_13 ry_12 ry_13 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_14 ry_13 ry_14 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_15 ry_14 ry_15 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_16 ry_15 ry_16 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_17 ry_16 ry_17 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_18 ry_17 ry_18 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_19 ry_18 ry_19 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_20 ry_19 ry_20 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_21 ry_20 ry_21 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_22 ry_21 ry_22 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_23 ry_22 ry_23 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_24 ry_23 ry_24 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_25 ry_24 ry_25 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_26 ry_25 ry_26 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_27 ry_26 ry_27 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_28 ry_27 ry_28 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_29 ry_28 ry_29 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_30 ry_29 ry_30 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_31 ry_30 ry_31 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_32 ry_31 ry_32 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_33 ry_32 ry_33 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_34 ry_33 ry_34 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_35 ry_34 ry_35 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_36 ry_35 ry_36 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_37 ry_36 ry_37 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_38 ry_37 ry_38 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_39 ry_38 ry_39 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xry_40 ry_39 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=133.6

* Sense the core with a PMOS pair
xm1 mirror_a core_a tail tail sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 ad=46.4 as=46.4 pd=320.6 ps=320.6  ; WL 3200 um2 for 0.3 mV pair sigma
xm2 mirror_b core_b tail tail sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 ad=46.4 as=46.4 pd=320.6 ps=320.6  ; matched to xm1

* Mirror the pair currents to gate_drive, in stacks because the models stop at L = 20 um
* Keep the NMOS mirrors at W/L 1/40 or wider. Narrower ones need more gate voltage than the pair
* leaves them at high current, the pair loses its steering, and the loop settles with vbg near vdda.
xm3_1 mirror_a mirror_a m3_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_2 m3_1 mirror_a m3_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_3 m3_2 mirror_a m3_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_4 m3_3 mirror_a m3_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_5 m3_4 mirror_a m3_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_6 m3_5 mirror_a m3_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_7 m3_6 mirror_a m3_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_8 m3_7 mirror_a m3_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_9 m3_8 mirror_a m3_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm3_10 m3_9 mirror_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W/L 5/200, long L keeps its offset share small
xm4_1 mirror_p mirror_a m4_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_2 m4_1 mirror_a m4_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_3 m4_2 mirror_a m4_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_4 m4_3 mirror_a m4_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_5 m4_4 mirror_a m4_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_6 m4_5 mirror_a m4_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_7 m4_6 mirror_a m4_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_8 m4_7 mirror_a m4_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_9 m4_8 mirror_a m4_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm4_10 m4_9 mirror_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_1 mirror_b mirror_b m5_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_2 m5_1 mirror_b m5_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_3 m5_2 mirror_b m5_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_4 m5_3 mirror_b m5_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_5 m5_4 mirror_b m5_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_6 m5_5 mirror_b m5_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_7 m5_6 mirror_b m5_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_8 m5_7 mirror_b m5_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_9 m5_8 mirror_b m5_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm5_10 m5_9 mirror_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_1 gate_drive mirror_b m6_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_2 m6_1 mirror_b m6_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_3 m6_2 mirror_b m6_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_4 m6_3 mirror_b m6_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_5 m6_4 mirror_b m6_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_6 m6_5 mirror_b m6_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_7 m6_6 mirror_b m6_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_8 m6_7 mirror_b m6_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_9 m6_8 mirror_b m6_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm6_10 m6_9 mirror_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; matched to xm3
xm7_1 mirror_p mirror_p m7_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L 8/120, long L keeps its offset share small
xm7_2 m7_1 mirror_p m7_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L 8/120, long L keeps its offset share small
xm7_3 m7_2 mirror_p m7_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L 8/120, long L keeps its offset share small
xm7_4 m7_3 mirror_p m7_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L 8/120, long L keeps its offset share small
xm7_5 m7_4 mirror_p m7_5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L 8/120, long L keeps its offset share small
xm7_6 m7_5 mirror_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L 8/120, long L keeps its offset share small
xm8_1 gate_drive mirror_p m8_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm7
xm8_2 m8_1 mirror_p m8_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm7
xm8_3 m8_2 mirror_p m8_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm7
xm8_4 m8_3 mirror_p m8_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm7
xm8_5 m8_4 mirror_p m8_5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm7
xm8_6 m8_5 mirror_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm7

* Bias the tail from the core gate
* The tail resistor caps the tail current. Without it a low gate gives the pair more current than
* the PMOS mirror can return, and the loop latches with core_top at vdda.
xrt_1 vdda rt_1 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xrt_2 rt_1 rt_2 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xrt_3 rt_2 rt_3 vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xrt_4 rt_3 tail_source vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xm9_1 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt
xm9_2 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt
xm9_3 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt
xm9_4 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt
xm9_5 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt
xm9_6 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt
xm9_7 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt
xm9_8 tail gate tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, eight give about 170 nA after xrt

* Compensate through the cascode node of xm6
* The capacitor feeds m6_1, and xm6_1 carries its current on to the common gate. On the gate itself
* it would tie the gate to core_top, and every PMOS source would then pass the supply ripple to
* core_top once the loop gain falls. Here xc2 holds the gate on VDDA instead.
xc1 m6_1 core_top sky130_fd_pr__cap_mim_m3_1 w=60 l=60  ; 7 pF, holds the crossover below the loaded output pole
xc2 gate vdda sky130_fd_pr__cap_mim_m3_1 w=60 l=60  ; 7 pF against under 1 pF of PMOS gates, refers the common gate to VDDA

* Bleed the cascode node at start-up
* core_top rises by volts within microseconds once the core runs, and through xc1 it lifts m6_1 past
* the cascode's gate. The cascode then stops and the gate rises unchecked, and without this diode
* the core falls back to zero current after the start-up has let go. The long diode brings m6_1
* back within about 25 us. A wide one holds m6_1 down for good, but then also holds a false
* operating point with the gate low and core_top at VDDA, which a DC sweep finds at 85 C, fast.
xm21 m6_1 m6_1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long diode, weak on purpose

* Feed the core legs and the divider
xm10_1 core_top gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, seven carry the 0.77 uA of legs and divider
xm10_2 core_top gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, seven carry the 0.77 uA of legs and divider
xm10_3 core_top gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, seven carry the 0.77 uA of legs and divider
xm10_4 core_top gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, seven carry the 0.77 uA of legs and divider
xm10_5 core_top gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, seven carry the 0.77 uA of legs and divider
xm10_6 core_top gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, seven carry the 0.77 uA of legs and divider
xm10_7 core_top gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, seven carry the 0.77 uA of legs and divider

* Mirror the bias outputs
xm11_1 ib_ref gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, about 110 nA
xm11_2 ib_tia gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, about 110 nA
xm11_3 ib_drvp gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, about 110 nA
xm11_4 ib_drvn gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, about 110 nA
xm11_5 ib_test gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, about 110 nA
xm11_6 ib_hold gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, about 110 nA

* Sense the core current for start-up
* The latch flips once xm12 outruns the hold and xm24 lets go, and then draws no static current. With
* 32 units xm12 outruns the hold below the run current, before the pull on the common gate, slowed by
* xc2, goes on past its level. Power-down arms it (sense low) and cuts the injector, so it fires on
* the falling edge of pd. With xc2 the gate rises with a ramping VDDA and xm12 stays off, so xc3
* holds sense low against its junction to the well; the latch then arms itself when the channel is
* enabled while VDDA comes up.
xm12 sense gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58  ; 32 units, flips below the run current, before the pull on the gate overshoots
xm13_1 sense kick m13_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, holds sense low with about 1.4 uA
xm13_2 m13_1 kick m13_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, holds sense low with about 1.4 uA
xm13_3 m13_2 kick m13_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, holds sense low with about 1.4 uA
xm13_4 m13_3 kick vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, holds sense low with about 1.4 uA
xc3 sense vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.5 pF, about ten times what couples sense to VDDA through xm12

* Hold the latch and the pull until core_top nears its level
* Below about 0.7 V on core_top the PNPs carry almost nothing, the divider takes all of the current
* and the loop has no gain, so xm12's current alone does not show that the core runs. core_low stays
* high, xm24 holds sense low and xm25 keeps the pull on, until xm23 sees core_top above 0.57 V to
* 0.93 V over the corners. The pull-up hangs from sense, so it stops with the latch.
xm22_1 core_low sense m22_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, weak pull-up that xm23 outruns
xm22_2 m22_1 sense m22_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, weak pull-up that xm23 outruns
xm22_3 m22_2 sense m22_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, weak pull-up that xm23 outruns
xm22_4 m22_3 sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, weak pull-up that xm23 outruns
xm23 core_low core_top vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; wide, so it trips at or below a threshold voltage
xm24 sense core_low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; outruns xm12 at any injector overshoot

* Drive kick from sense
xm14 kick sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
xm15 kick sense vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter

* Pull gate_drive down until the core runs
* Keep the injector near 1 uA, a current-limited pull on the common gate and xc2.
xm16_1 gate_drive kick m16_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, current-limited pull
xm16_2 m16_1 kick m16_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, current-limited pull
xm16_3 m16_2 kick m16_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, current-limited pull
xm16_4 m16_3 kick m16_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 80 um, current-limited pull
xm25 m16_4 core_low inject vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; fades the pull as core_top nears its level
xm17 inject pd_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; series enable

* Hold the core off in power-down
xm18 gate pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, drives gate capacitance only
xm19 sense pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, arms the start-up
xm20 vbg pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, discharges vbg

* Empty the amplifier's mirrors in power-down
* A power-down of microseconds otherwise leaves xm8 conducting, and on the next enable edge it lifts
* the common gate while the cascode node is kicked past its gate, back into the zero-current state.
* Cleared, the mirrors wake as slowly as from a long power-down, after the core has started.
xm26 mirror_p pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, turns xm8 off
xm27 mirror_a pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, drives gate capacitance only
xm28 mirror_b pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, drives gate capacitance only

.ends bandgap
