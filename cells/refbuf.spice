* jonpzdrv reference buffer

.subckt refbuf vbg vcm vrefl fb_out fb_in ib pd pd_b vdda vssa

* Divide vcm with the ladder's own unit (res_high_po_1p41 l=580), because the ladder's input
* resistance loads vrefl and the ratio must hold at every resistor corner
* Set the upper leg to half a unit
xra_1 vcm fb_out vssa sky130_fd_pr__res_high_po_1p41 l=580
xra_2 vcm fb_out vssa sky130_fd_pr__res_high_po_1p41 l=580
* Set the middle leg to nine times the upper leg
xrb_1 fb_out rb_1 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrb_2 rb_1 rb_2 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrb_3 rb_2 rb_3 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrb_4 rb_3 rb_4 vssa sky130_fd_pr__res_high_po_1p41 l=580
xrb_5 rb_4 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=580
xrb_6 rb_4 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=580
* Sink the divider, ladder and Rs_n currents in the lower leg
xrc_1 vrefl rc_1 vssa sky130_fd_pr__res_high_po_1p41 l=594.3  ; trim: 2.5% over a unit centres VCM - VREFL on 0.502 V x VBG / 1.20 V with the ladder (two units) and Rs_n (5 Mohm) on vrefl
xrc_2 rc_1 divider_foot vssa sky130_fd_pr__res_high_po_1p41 l=594.3  ; trim: as xrc_1
xm1 divider_foot pd_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; about 200 ohm, 0.1% of the lower leg

* Mirror the bias from ib
xm2 ib ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit, diode for the bandgap's 110 nA
xm3 bias_p ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit
xm4 bias_p bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit
xm5_1 tail bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, two for a 220 nA tail
xm5_2 tail bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, two for a 220 nA tail

* Compare vbg with fb_in
* fb_in goes to the side whose current drive sinks, because the follower below does not invert.
xm6 mirror_a fb_in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; WL 800 um2 for 0.6 mV pair sigma
xm7 mirror_b vbg tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; matched to xm6

* Mirror the pair currents to drive, in stacks because the models stop at L = 20 um
* Keep these gates small, because the mirror poles sit only a few times above the crossover.
xm8_1 mirror_a mirror_a m8_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; L 40 um, strong inversion
xm8_2 m8_1 mirror_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; L 40 um, strong inversion
xm9_1 mirror_p mirror_a m9_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matched to xm8
xm9_2 m9_1 mirror_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matched to xm8
xm10_1 mirror_b mirror_b m10_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matched to xm8
xm10_2 m10_1 mirror_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matched to xm8
xm11_1 drive mirror_b m11_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matched to xm8
xm11_2 m11_1 mirror_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matched to xm8
xm12_1 mirror_p mirror_p m12_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; L 40 um, strong inversion
xm12_2 m12_1 mirror_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; L 40 um, strong inversion
xm13_1 drive mirror_p m13_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; matched to xm12
xm13_2 m13_1 mirror_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; matched to xm12

* Drive vcm from an NMOS source follower
* vcm only ever sources, 0.6 uA at code FF to 2.6 uA at code 00 (tt), so the follower carries what
* the load takes and no more. Its drain on VDDA passes little supply ripple, where a PMOS output under
* a Miller capacitor had its gate tied to vcm and passed the ripple once the loop gain fell, and an
* NMOS output needed a PMOS load above the largest load current at every corner (4.3 uA at tt).
xm14 vdda drive vcm vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; weak inversion at 2.6 uA, leaves 0.47 V above drive at the slow corner
xm15_1 vcm ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit, keeps the follower on at the lightest load
xm15_2 vcm ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit, keeps the follower on at the lightest load

* Compensate at drive, the one high-impedance node, to VSSA
xc1 drive vssa sky130_fd_pr__cap_mim_m3_1 w=63 l=63  ; about 8 pF, dominant pole well below the follower's

* Hold everything off in power-down
xm16 ib pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, NMOS bias off
xm17 bias_p pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, tail off
xm18 drive pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, follower off
xm19 vcm pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, discharges vcm

.ends refbuf
