* ATEST mux with precharge follower
.subckt atest_mux vbg vrefl vdac atest pre pre_b s1 s1_b s0 s0_b ib vdda vssa

* select decode: follower input follows TSEL
xf1 fsel_vbg s1 s0_b vdda vssa mux_nor2
xf2 fsel_vrefl s1_b s0 vdda vssa mux_nor2
xf3 fsel_vdac s1_b s0_b vdda vssa mux_nor2

* select decode: output gates close only once pre falls
xg1 gsel_vbg s1 s0_b pre vdda vssa mux_nor3
xg2 gsel_vrefl s1_b s0 pre vdda vssa mux_nor3
xg3 gsel_vdac s1_b s0_b pre vdda vssa mux_nor3

* follower input gates
xfi1 vbg fin fsel_vbg vdda vssa mux_tgate_small
xfi2 vrefl fin fsel_vrefl vdda vssa mux_tgate_small
xfi3 vdac fin fsel_vdac vdda vssa mux_tgate_small

* output gates to ATEST
xgo1 vbg atest gsel_vbg vdda vssa mux_tgate_large
xgo2 vrefl atest gsel_vrefl vdda vssa mux_tgate_large
xgo3 vdac atest gsel_vdac vdda vssa mux_tgate_large

* follower bias, cut while pre is low
xpsw ib pre_b ibn vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; passes the 100 nA from the bandgap
xnb ibn ibn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; 100 nA diode
xnm pbias ibn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; 1:1 into the PMOS diode
xpd pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; 100 nA diode, same unit as the tail
xnoff ibn pre_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.68 ps=1.68    ; holds the NMOS mirror off
xpoff pbias pre vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.68 ps=1.68    ; holds the tail off

* follower: PMOS pair into an NMOS mirror, unity gain
* Build the tail from copies of the diode's own unit: a W = 10 um tail under a W = 1 um diode gave
* 2.9x instead of 10x at the slow corner, because the narrow diode has another threshold.
xpt tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; tail 4 uA, slews 100 pF by 1.75 V in 50 us
xpi1 mir fin tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58          ; weak inversion, keeps 1.75 V inputs in range at 3.0 V
xpi2 fout fout tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl1 mir mir vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; long, so 0.75 V outputs stay saturated
xnl2 fout mir vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower output switch
xfo fout atest pre vdda vssa mux_tgate_large
.ends atest_mux

* Transmission gate, 2 kohm to 8 kohm
.subckt mux_tgate_large a b en vdda vssa
xinv en_b en vdda vssa mux_inv_small
xn a en b vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                   ; well under 20 kohm with the PMOS
xp a en_b b vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mux_tgate_large

* Transmission gate to a gate input
.subckt mux_tgate_small a b en vdda vssa
xinv en_b en vdda vssa mux_inv_small
xn a en b vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                   ; feeds only the follower gate
xp a en_b b vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mux_tgate_small

* Inverter
.subckt mux_inv_small y a vdda vssa
xp y a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mux_inv_small

* Two-input NOR
.subckt mux_nor2 y a b vdda vssa
xpa mid a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mux_nor2

* Three-input NOR
.subckt mux_nor3 y a b c vdda vssa
xpa mid1 a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb mid2 b mid1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc y c mid2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna y a vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc y c vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mux_nor3
