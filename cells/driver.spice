* Class-AB bridge driver

.subckt driver inp inn out ib pd pd_b full vdda vssa params: cc_length=50

* bias diode, two 50 nA units
xmb1 ib ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ib ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* split tails, one unit each
xmt1 tail1 ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail2 ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerate the pair, 2 Mohm between sources
* The resistor scales Gm1 down to about 0.35 uS without a DC drop, which holds the loop crossover
* near 1 kHz so the bridge does not ring on 10 nF.
xrd1 tail1 degen vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrd2 degen tail2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* input pair, wide for a low VGS
* At ss, -40 C the pair needs only 0.9 V of VGS, so the tails keep 0.35 V at 1.25 V common mode.
xmi1 mirror inn tail1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmi2 drive_p inp tail2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* load mirror, 4 Mohm under each side
* The 0.2 V across each resistor string cuts the PMOS mismatch current about sixfold, because
* with a Gm1 this low every nanoampere of imbalance costs about 3 mV of input offset.
xml1 mirror mirror load1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2 drive_p mirror load2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrl1 vdda load1a vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrl2 load1a load1b vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrl3 load1b load1c vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrl4 load1c load1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrl5 vdda load2a vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrl6 load2a load2b vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrl7 load2b load2c vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrl8 load2c load2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* class-AB reference sink, three units
* Only half a unit stays on while full is low, which the hold keeps low while the bridge short is
* closed. The sink limit, and with it the current in the short, is then a sixth, so the driver that
* sources it has little to take back when the short opens.
xma1 sense ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; half unit, always on
xma4 sense ib limit_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; half unit
xma2 sense ib limit_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 sense ib limit_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf4 limit_4 full vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; switch, a few millivolts at 50 nA
xmf2 limit_2 full vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf3 limit_3 full vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense four output PMOS units
* The NMOS side gets 100 x (150 nA - Is), with Is near Ip/7, and the sink limit is 16 uA to
* 25 uA over the corners. The one wide sense device carries a little more than a seventh of the
* 28 narrow output units, so the idle current settles near 2 uA (2.0 uA in drv P and 2.2 uA in
* drv N at tt, code 80).
xms sense drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* return the remainder to the NMOS gate, small 1:1 mirror
xmx sense sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmy drive_n sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate diode, 1/100 of the output NMOS
xmd drive_n drive_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp bias, one unit through two diodes
* The replica is 50 output units wide, so the clamp engages at about 1 nA per output unit.
xmc1 clamp ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1 replica replica vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xmr2 clamp clamp replica vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp the first-stage output high, copy of the lower diode
* Holding drive_p just above cut-off stops windup while the NMOS side sinks its limit, which
* removes most of the overshoot after a full-scale slew. Idle leakage is 0.15 nA (0.5 mV of offset).
xmcl drive_p clamp vssa vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output PMOS, 28 units for the 1:7 sense ratio
* Four times the width of the first cut keeps drive_p within about 0.1 V between idle and the
* 20 uA that charges 10 nF, so drv N lets go of a code step sooner and overshoots it less.
xmp1 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp7 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp8 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp9 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp10 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp11 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp12 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp13 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp14 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp15 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp16 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp17 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp18 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp19 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp20 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp21 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp22 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp23 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp24 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp25 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp26 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp27 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp28 out drive_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output NMOS, 100 gate-diode widths
xmn1 out drive_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmn2 out drive_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Miller capacitor 30 pF and nulling resistor 125 kohm
* Cc sets the 3.3 V/ms internal slew from the 100 nA tail. Rz is far above 1/gm2 (about 2 kohm),
* so the Miller zero sits in the left half plane near 40 kHz. 30 pF rather than 20 pF halves the
* differential overshoot after a full-scale step into 10 nF. Above a few hundred hertz each output
* follows VDDA through Cc, so the bridge rejects supply ripple only where both loops have the same
* gain. drv N, with a feedback factor of 1/4.5 against drv P's 1/2.5, takes cc_length = 27 (16 pF).
xrz out comp vssa sky130_fd_pr__res_high_po w=0.35 l=133.6
xcc1 drive_p comp sky130_fd_pr__cap_mim_m3_1 w=50 l={cc_length}
xcc2 drive_p comp sky130_fd_pr__cap_mim_m3_1 w=50 l={cc_length}
xcc3 drive_p comp sky130_fd_pr__cap_mim_m3_1 w=50 l={cc_length}
xcc4 drive_p comp sky130_fd_pr__cap_mim_m3_1 w=50 l={cc_length}
xcc5 drive_p comp sky130_fd_pr__cap_mim_m3_1 w=50 l={cc_length}
xcc6 drive_p comp sky130_fd_pr__cap_mim_m3_1 w=50 l={cc_length}

* power-down clamps, minimum size for low leakage
xsb ib pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsm mirror pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp drive_p pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc clamp pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss sense pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn drive_n pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends driver
