* Bridge clamp for power-down
.subckt bridge_clamp outp outn pd pd_b vdda vssa

* short across the piezo
* About 60 ohm at 3.6 V and near 100 ohm with VDDA at 2 V at the slow corner, so the piezo's 10 nF
* discharges with a time constant of about 1 us while a falling supply leaves a few microseconds.
xns outp pd outn vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
xps outp pd_b outn vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58    ; covers the upper half of the range

* Pull the shorted pair down slowly. The pair's common mode sits on a few picofarads only, so the
* pull-down is kept near 100 nA to let the short finish first and to keep OUTN above VSSA.
xnd outn pd tail vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.68 ps=1.68    ; switch only
xnl1 tail outn mid1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68    ; diode-connected, three at the longest L the model has
xnl2 mid1 outn mid2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68
xnl3 mid2 outn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68
.ends bridge_clamp
