* Bridge clamp for power-down
.subckt bridge_clamp outp outn pd pd_b vdda vssa

* short across the piezo
* About 60 ohm at 3.6 V and near 100 ohm with VDDA at 2 V at the slow corner, so the piezo's 10 nF
* discharges with a time constant of about 1 us while a falling supply leaves a few microseconds.
xns outp close outn vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
xps outp pd_b outn vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58    ; covers the upper half of the range

* Drive the NMOS short from pd_b, because pd ramps
xci close pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; as strong as the hold's buffer, so the short closes as fast as before
xcn close pd_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; half the PMOS, opening needs no speed

* Soft switch across the piezo
* While the short is closed after a release, drv P sources drv N's class-AB limit (about 17 uA)
* through it. Opened at once, that current charges 1 nF past the settled level before drv P's
* first stage turns it down. The short opens into this switch instead, whose gate pd then ramps
* down, so the differential output builds up over a few hundred microseconds and the drivers'
* loops take the current over.
xnsoft outp pd outn vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 5 kohm fully on, a step of 85 mV at 17 uA when the short opens

* Pull the shorted pair down slowly. The pair's common mode sits on a few picofarads only, so the
* pull-down is kept near 100 nA to let the short finish first and to keep OUTN above VSSA.
xnd outn close tail vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.68 ps=1.68    ; switch only
xnl1 tail outn mid1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68    ; diode-connected, three at the longest L the model has
xnl2 mid1 outn mid2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68
xnl3 mid2 outn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68
.ends bridge_clamp
