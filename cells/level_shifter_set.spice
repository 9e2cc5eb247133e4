* Level shifter, sets high
.subckt level_shifter_set in out out_b vdd_logic vdda vssa

* input inverter on the logic supply
xpi in_b in vdd_logic vdd_logic sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; strong enough at 1.6 V, ss, -40 C
xni in_b in vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58        ; minimum NMOS

* cross-coupled pair
xns set in vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58            ; 8x the load at 1.6 V gate drive
xnr hold in_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58          ; same, both edges alike
xps set hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68         ; weak load, flips at 1.6 V input
xph hold set vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26         ; wider load wins the power-up race
xnsx set hold vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68        ; holds the low node at ground when the logic supply is absent
xnhx hold set vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68        ; same, other side

* Hold the power-up state with the logic supply absent: the hold node rides up with VDDA through its
* capacitor and the set node stays at ground through its own, so the latch wakes set (power-down).
xch hold vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4     ; 35 fF, several times the node's own capacitance
xcs set vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4      ; 35 fF

* output buffers
xpo out set vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; drives the power-down bus
xno out set vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out_b hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb out_b hold vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends level_shifter_set
