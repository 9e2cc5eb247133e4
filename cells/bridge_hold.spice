* Bridge hold until the supply and the references are up
.subckt bridge_hold vcm vbg iout armed ib hold hold_b hold_clamp hold_clamp_b settle floor pd pd_b vdda vssa

* Mirror the bias from ib
xm1 ib ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit, diode for the bandgap's 110 nA
xm2 bias_p ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS unit
xm3 bias_p bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, the bandgap's own

* Hold the bias through a supply fall
* The bandgap's bias currents stop within a few microseconds of a fast fall, before the supply check
* has acted. The capacitor keeps the PMOS units' gate-source voltage, so they keep most of their
* current for about 10 us after ib stops, while the diode alone would lose it within a microsecond.
xc6 bias_p vdda sky130_fd_pr__cap_mim_m3_1 w=63 l=63  ; about 8 pF
xm4 tail_low bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA tail
xm5 tail_cm bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA tail
xm39 tail_high bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA tail
xm40_1 tail_sup bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; two PMOS units, 220 nA for speed
xm40_2 tail_sup bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compare iout with vcm, low side
* vgamp holds iout at vcm only while it regulates, and then vdac is the programmed code. The vcm side
* has four units against three, so this side flags iout more than n Ut ln(4/3) (about 10 mV) below vcm,
* and two more units while released widen that to n Ut ln 2 (about 25 mV).
xm6_1 low_a iout tail_low tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, weak inversion at 55 nA
xm6_2 low_a iout tail_low tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm6_3 low_a iout tail_low tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_1 low_b vcm tail_low tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_2 low_b vcm tail_low tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_3 low_b vcm tail_low tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm7_4 low_b vcm tail_low tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm8 low_h hold tail_low vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, on while released
xm9_1 low_b vcm low_h tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, hysteresis
xm9_2 low_b vcm low_h tail_low sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, hysteresis
xm10 low_a low_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; load diode, 128 um2 for matching
xm11 low_b low_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm10

* Compare iout with vcm, high side
xm41_1 high_a vcm tail_high tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm41_2 high_a vcm tail_high tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm41_3 high_a vcm tail_high tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm42_1 high_b iout tail_high tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm42_2 high_b iout tail_high tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm42_3 high_b iout tail_high tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm42_4 high_b iout tail_high tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit
xm43 high_h hold tail_high vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, on while released
xm44_1 high_b iout high_h tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, hysteresis
xm44_2 high_b iout high_h tail_high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair unit, hysteresis
xm45 high_a high_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; load diode
xm46 high_b high_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to xm45

* Flag vgamp out of regulation, high unless both sides pass
xm12_1 reg_1 bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; four PMOS units in series, about 27 nA load
xm12_2 reg_2 bias_p reg_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12_3 reg_3 bias_p reg_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12_4 reg_low bias_p reg_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13_1 reg_low low_b reg_mid vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; series pair, each passes the load at about half its gate drive
xm13_2 reg_mid high_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* Filter the reference flags
* A full-scale code step kicks iout up to 0.6 V away from vcm until vgamp has slewed vdac, about
* 150 us at the slow corner, and vcm below vbg for about 5 us. The regulation flag charges 8 pF from
* its 27 nA load and asserts after about 300 us, the vcm flag from 110 nA after about 60 us, and
* both clear at once.
* The capacitors sit on VSSA, so a step of VDDA inside its operating range leaves the flags
* where they are. A fall below the supply check's threshold sets them through the supply flag.
xc1 reg_low vssa sky130_fd_pr__cap_mim_m3_1 w=63 l=63  ; about 8 pF
xc2 cm_low vssa sky130_fd_pr__cap_mim_m3_1 w=63 l=63  ; about 8 pF

* Divide VDDA for the supply check
* Twelve of 28 units put the tap at VBG with VDDA at 2.8 V. Shorting one top unit while released
* moves the falling threshold to 2.7 V. The capacitors, six units above and four below, divide a
* fast step by about 0.5 with the resistors' own capacitance, a little more than the resistors do,
* so a fast fall trips the check early rather than late. A fall of 0.5 V in 10 us from 3.5 V still
* leaves the tap about 90 mV above VBG.
xm47 div_top pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off in power-down
xm48 div_top hold div_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; hysteresis, shorts one unit while released
xrd1 div_top div_1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_1 div_1 rd_1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_2 rd_1 rd_2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_3 rd_2 rd_3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_4 rd_3 rd_4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_5 rd_4 rd_5 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_6 rd_5 rd_6 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_7 rd_6 rd_7 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_8 rd_7 rd_8 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_9 rd_8 rd_9 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_10 rd_9 rd_10 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_11 rd_10 rd_11 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_12 rd_11 rd_12 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_13 rd_12 rd_13 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_14 rd_13 rd_14 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd_15 rd_14 tap vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_1 tap rs_1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_2 rs_1 rs_2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_3 rs_2 rs_3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_4 rs_3 rs_4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_5 rs_4 rs_5 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_6 rs_5 rs_6 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_7 rs_6 rs_7 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_8 rs_7 rs_8 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_9 rs_8 rs_9 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_10 rs_9 rs_10 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_11 rs_10 rs_11 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrs_12 rs_11 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xc3_1 vdda tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; six units above
xc3_2 vdda tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_3 vdda tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_4 vdda tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_5 vdda tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_6 vdda tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_1 tap vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; four units below
xc4_2 tap vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_3 tap vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_4 tap vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Filter vbg for the supply check
* vbg falls with a fast supply fall before the tap does, so the tap is compared with vbg through
* 8 Mohm and 8 pF (about 60 us).
xrf1 vbg vbg_1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrf2 vbg_1 vbg_2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrf3 vbg_2 vbg_3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrf4 vbg_3 vbg_4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrf5 vbg_4 vbg_5 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrf6 vbg_5 vbg_6 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrf7 vbg_6 vbg_7 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrf8 vbg_7 vbg_slow vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xc7 vbg_slow vssa sky130_fd_pr__cap_mim_m3_1 w=63 l=63  ; about 8 pF

* Compare the tap with vbg
* No filter here, so the hold follows a supply fall within a microsecond. A starved tail leaves sup_b
* low and the flag high, so the supply check also holds below its own headroom.
xm49_1 sup_a tap tail_sup tail_sup sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair unit, small for speed, offset sigma about 10 mV
xm49_2 sup_a tap tail_sup tail_sup sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair unit
xm50_1 sup_b vbg_slow tail_sup tail_sup sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair unit
xm50_2 sup_b vbg_slow tail_sup tail_sup sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair unit
xm51 sup_a sup_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; load diode
xm52 sup_b sup_a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to xm51
xm53 sup_low bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS unit, 110 nA load
xm54_1 sup_low sup_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; twice xm51 at twice its current
xm54_2 sup_low sup_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; twice xm51 at twice its current

* Preset the reference flags while the supply is low
* A short dip can pass inside the filters, so the supply flag sets them, and each clears only
* once its comparator sees the reference back in range.
xm55 sup_ok sup_low vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm56 sup_ok sup_low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm57 reg_low sup_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets 8 pF within a microsecond
xm58 cm_low sup_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same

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
xm21 release reg_low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sinks the release units' 440 nA
xm22 release cm_low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same
xm23 release armed_slow vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same, start-up armed
xm24 release pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same, power-down
xm59 release sup_low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same, supply low

* Filter the start-up flag
* The bandgap's start-up can fire a pulse of about 1 us on armed milliseconds after a brown-out, and
* a hold that short would clear the clamp timer and close the clamp for another 1.5 ms. Through
* 4 Mohm and 4 pF (about 16 us) such a pulse stays below the second inverter's threshold. The
* reference flags still hold the bridge if the references leave their range, and a supply fall is
* caught by the supply check at 2.7 V. The filter sits behind an inverter, because armed is the
* bandgap's own start-up latch and must see no more load than a gate.
xm85 armed_b armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, loads armed less than xm23 did
xm86 armed_b armed vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
xra1 armed_b armed_1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xra2 armed_1 armed_2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xra3 armed_2 armed_3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xra4 armed_3 armed_b_slow vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xc11 armed_b_slow vdda sky130_fd_pr__cap_mim_m3_1 w=45 l=45  ; about 4 pF
xm87 armed_slow armed_b_slow vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, drives xm23's gate only
xm88 armed_slow armed_b_slow vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum

* Buffer hold and hold_b
xm25 release_b release vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small, loads the release node lightly
xm26 release_b release vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm27 release_x release_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm28 release_x release_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm29 hold release_x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; drives the driver switches
xm30 hold release_x vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm31 hold_b release_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; same
xm32 hold_b release_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Open the clamp about 1 ms after the drivers
* Released together, both drivers first sink their class-AB limit while their first stages slew, the
* pair falls about 0.8 V, and drv P, with the higher loop gain, climbs back ahead of drv N. With the
* clamp still closed the shorted pair rises to the stronger driver's level while the other one waits
* at its class-AB limit, and the piezo then moves in one direction only. Near mid-scale the two
* levels are close and the pair needs about 1 ms to get there. Five bias units in series charge
* 16 pF, and the node is cleared at once whenever the bridge is held.
xm72_1 timer_1 bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; five PMOS units in series, about 22 nA
xm72_2 timer_2 bias_p timer_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm72_3 timer_3 bias_p timer_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm72_4 timer_4 bias_p timer_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm72_5 timer bias_p timer_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm74 timer release_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears the timer while held
xc8 timer vssa sky130_fd_pr__cap_mim_m3_1 w=90 l=90  ; about 16 pF
xm75 timer_b timer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm76 timer_b timer vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm77 timer_x timer_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm78 timer_x timer_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm79 hold_clamp timer_x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; drives the clamp
xm80 hold_clamp timer_x vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm81 hold_clamp_b timer_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm82 hold_clamp_b timer_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Settle the pair at vcm while held and enabled
xm60 settle_n release_x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NOR of release and pd
xm61 settle pd settle_n vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm62 settle release_x vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm63 settle pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bias the output floors while held and enabled
* The floor followers in bridge_floor are four times this diode, which takes about 3 uA from settle
* through 1 Mohm, so they come up within a fraction of a microsecond of the hold and stay off while
* released or powered down.
xrfl settle floor vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xm66 floor floor vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; replica of the floor followers

* Hold the bias off in power-down
xm33 ib pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, NMOS bias off
xm34 bias_p pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, PMOS units off
xm35 low_b pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag stage off
xm36 cm_b pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag stage off
xm69 high_b pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag stage off
xm70 sup_b pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag stage off
xm37 reg_low pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag preset to out of range
xm38 cm_low pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag preset to out of range
xm71 sup_low pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, flag preset to supply low

.ends bridge_hold
