* Bridge hold until the references are up
.subckt bridge_hold vcm vbg vdac armed ib hold hold_b pd pd_b vdda vssa

* Mirror the bias from ib
xm1 ib ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit, diode for the bandgap's 110 nA
xm2 bias_p ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit
xm3 bias_p bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, the bandgap's own
xm4 tail_dac bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA tail
xm5 tail_cm bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA tail

* Compare vdac with vcm
* The vcm side has four units against three, so the comparator releases at vdac = vcm - n Ut ln(4/3),
* about 12 mV, and two more units while released move the hold point to n Ut ln 2, about 30 mV.
* Code 00 sits at vdac = vcm, so the release point must stay clear of the offsets at every sample,
* which sets the large pair and load.
xm6_1 dac_a vdac tail_dac tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, weak inversion at 55 nA
xm6_2 dac_a vdac tail_dac tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm6_3 dac_a vdac tail_dac tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_1 dac_b vcm tail_dac tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_2 dac_b vcm tail_dac tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_3 dac_b vcm tail_dac tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_4 dac_b vcm tail_dac tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm8 dac_h hold tail_dac vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, on while released
xm9_1 dac_b vcm dac_h tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, hysteresis
xm9_2 dac_b vcm dac_h tail_dac sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, hysteresis
xm10 dac_a dac_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; load diode, 128 um2 for matching
xm11 dac_b dac_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm10

* Flag vdac low, high when out of range
xm12 dac_low bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA load
xm13_1 dac_low dac_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; twice xm10 at twice its current
xm13_2 dac_low dac_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; twice xm10 at twice its current

* Compare vcm with vbg
* The vcm side has three units against two, so vcm must stand n Ut ln 1.5 (about 20 mV) above vbg.
* Settled, vcm is 50 mV above vbg.
xm14_1 cm_a vcm tail_cm tail_cm sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm14_2 cm_a vcm tail_cm tail_cm sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm14_3 cm_a vcm tail_cm tail_cm sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm15_1 cm_b vbg tail_cm tail_cm sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm15_2 cm_b vbg tail_cm tail_cm sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm16 cm_a cm_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; load diode
xm17 cm_b cm_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm16

* Flag vcm low, high when out of range
xm18 cm_low bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA load
xm19_1 cm_low cm_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; twice xm16 at twice its current
xm19_2 cm_low cm_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; twice xm16 at twice its current

* Filter the flags
* A code step kicks vdac up to 0.35 V below vcm for about 10 us, and vcm below vbg for about 5 us.
* Each flag charges 8 pF from its 110 nA load, so it asserts after about 60 us and clears at once.
* The capacitors sit on VDDA, so the flags rise with every supply step and the bridge holds.
xc1 dac_low vdda sky130_fd_pr__cap_mim_m3_1 w=63 l=63  ; about 8 pF
xc2 cm_low vdda sky130_fd_pr__cap_mim_m3_1 w=63 l=63  ; about 8 pF

* Release only with bias and every condition met
* The release node is pulled up by four bias units and down by 16 Mohm, so it rests at VSSA, in
* hold, whenever the bias is missing. Four units keep it at the rail against the resistor at the fast
* corner, and the resistor costs VDDA / 16 Mohm (about 0.25 uA) while released.
xm20_1 release bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA
xm20_2 release bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit
xm20_3 release bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit
xm20_4 release bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit
xr1 release r1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr6 r5 r6 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr7 r6 r7 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr8 r7 r8 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr9 r8 r9 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr10 r9 r10 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr11 r10 r11 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr12 r11 r12 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr13 r12 r13 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr14 r13 r14 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr15 r14 r15 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr16 r15 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xm21 release dac_low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sinks the release units' 440 nA
xm22 release cm_low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same
xm23 release armed vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same, start-up armed
xm24 release pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same, power-down

* Buffer hold and hold_b
xm25 release_b release vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small, loads the release node lightly
xm26 release_b release vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm27 release_x release_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm28 release_x release_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm29 hold release_x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives the clamp and driver switches
xm30 hold release_x vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm31 hold_b release_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same
xm32 hold_b release_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the bias off in power-down
xm33 ib pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, NMOS bias off
xm34 bias_p pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, PMOS units off
xm35 dac_b pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag stage off
xm36 cm_b pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag stage off
xm37 dac_low pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag preset to out of range
xm38 cm_low pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag preset to out of range

.ends bridge_hold
