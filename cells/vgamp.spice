* Virtual-ground amplifier

.subckt vgamp inp inn out ib pd pd_b vdda vssa

* Stacks of L=20 units stand in for single devices of L up to 400 um. They keep
* the current sources in strong inversion (low gm/Id) over a large gate area, so
* their mismatch adds little to the input offset.

* reference stack, 100 nA from ib
xmref0 ib ib mref_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 x 2/20, twice the sink width
xmref1 mref_1 ib mref_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2 mref_2 ib mref_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref3 mref_3 ib mref_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref4 mref_4 ib mref_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref5 mref_5 ib mref_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref6 mref_6 ib mref_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref7 mref_7 ib mref_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref8 mref_8 ib mref_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref9 mref_9 ib mref_10 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref10 mref_10 ib mref_11 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref11 mref_11 ib mref_12 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref12 mref_12 ib mref_13 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref13 mref_13 ib mref_14 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref14 mref_14 ib mref_15 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref15 mref_15 ib mref_16 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref16 mref_16 ib mref_17 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref17 mref_17 ib mref_18 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref18 mref_18 ib mref_19 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref19 mref_19 ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail bias branch and tail
xmpb0 pbias ib mpb_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 25 nA, a quarter of the reference width
xmpb1 mpb_1 ib mpb_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb2 mpb_2 ib mpb_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb3 mpb_3 ib mpb_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb4 mpb_4 ib mpb_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb5 mpb_5 ib mpb_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb6 mpb_6 ib mpb_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb7 mpb_7 ib mpb_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb8 mpb_8 ib mpb_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb9 mpb_9 ib mpb_10 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb10 mpb_10 ib mpb_11 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb11 mpb_11 ib mpb_12 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb12 mpb_12 ib mpb_13 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb13 mpb_13 ib mpb_14 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb14 mpb_14 ib mpb_15 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb15 mpb_15 ib mpb_16 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb16 mpb_16 ib mpb_17 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb17 mpb_17 ib mpb_18 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb18 mpb_18 ib mpb_19 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb19 mpb_19 ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpd pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, so the tail tracks ib closely
xmt1 tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two copies of xmpd give 50 nA
xmt2 tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 12 parallel units a side
xm1a fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 4800 um2 a side for 12 mV um pmos mismatch
xm1b fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1c fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1d fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1e fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1f fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1g fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1h fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1i fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1j fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1k fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1l fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 4800 um2 a side for 12 mV um pmos mismatch
xm2b fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2e fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2f fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2g fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2h fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2i fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2j fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2k fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2l fold2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sinks, 50 nA each
xms10 fold1 ib ms1_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L 1/400, about 0.7 V overdrive
xms11 ms1_1 ib ms1_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms12 ms1_2 ib ms1_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms13 ms1_3 ib ms1_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms14 ms1_4 ib ms1_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms15 ms1_5 ib ms1_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms16 ms1_6 ib ms1_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms17 ms1_7 ib ms1_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms18 ms1_8 ib ms1_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms19 ms1_9 ib ms1_10 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms110 ms1_10 ib ms1_11 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms111 ms1_11 ib ms1_12 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms112 ms1_12 ib ms1_13 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms113 ms1_13 ib ms1_14 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms114 ms1_14 ib ms1_15 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms115 ms1_15 ib ms1_16 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms116 ms1_16 ib ms1_17 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms117 ms1_17 ib ms1_18 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms118 ms1_18 ib ms1_19 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms119 ms1_19 ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms20 fold2 ib ms2_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms21 ms2_1 ib ms2_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms22 ms2_2 ib ms2_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms23 ms2_3 ib ms2_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms24 ms2_4 ib ms2_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms25 ms2_5 ib ms2_6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms26 ms2_6 ib ms2_7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms27 ms2_7 ib ms2_8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms28 ms2_8 ib ms2_9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms29 ms2_9 ib ms2_10 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms210 ms2_10 ib ms2_11 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms211 ms2_11 ib ms2_12 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms212 ms2_12 ib ms2_13 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms213 ms2_13 ib ms2_14 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms214 ms2_14 ib ms2_15 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms215 ms2_15 ib ms2_16 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms216 ms2_16 ib ms2_17 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms217 ms2_17 ib ms2_18 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms218 ms2_18 ib ms2_19 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms219 ms2_19 ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the cascode gates from ib as well. The wide cascodes run in weak inversion,
* so the fold nodes settle a little above the overdrive of the sink stacks.
xmc1 mirror ib fold1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for a low gate-source voltage
xmc2 stage1 ib fold2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmc1

* top mirror, 25 nA each side
xml10 mirror mirror ml1_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L 1/200, about 0.55 V overdrive
xml11 ml1_1 mirror ml1_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml12 ml1_2 mirror ml1_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml13 ml1_3 mirror ml1_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml14 ml1_4 mirror ml1_5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml15 ml1_5 mirror ml1_6 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml16 ml1_6 mirror ml1_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml17 ml1_7 mirror ml1_8 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml18 ml1_8 mirror ml1_9 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml19 ml1_9 mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml20 stage1 mirror ml2_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml21 ml2_1 mirror ml2_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml22 ml2_2 mirror ml2_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml23 ml2_3 mirror ml2_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml24 ml2_4 mirror ml2_5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml25 ml2_5 mirror ml2_6 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml26 ml2_6 mirror ml2_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml27 ml2_7 mirror ml2_8 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml28 ml2_8 mirror ml2_9 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml29 ml2_9 mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
xmo out stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; sources 3 uA with margin at ss
xmsink out ib vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; about 700 nA, sets the second pole with 100 pF

* Compensate into the folded node
* xmc2 carries the capacitor's current up to stage1, so the loop keeps its dominant pole while stage1
* stays on its PMOS mirror and follows VDDA. On stage1 itself the capacitor would tie xmo's gate to
* out, and out would follow the supply once the loop gain falls.
xcc out fold2 sky130_fd_pr__cap_mim_m3_1 w=60 l=60 ; about 7.2 pF

* Damp the output stage's own loop
* Through xcc and xmc2, stage1 and out form two integrators in a loop of their own, which VDAC's own
* picofarad alone leaves almost undamped near 4 MHz. A small Miller capacitor onto stage1 brings its
* Q below 0.5 and costs less than 1 dB of supply rejection.
xcm out stage1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, a hundredth of xcc

* power-down clamps, small devices because only their leakage matters
xpd1 ib pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pbias pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 mirror pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 stage1 pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 out pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vgamp
