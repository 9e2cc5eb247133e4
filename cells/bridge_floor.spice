* Bridge common mode and floor while held
.subckt bridge_floor outp outn vcm settle floor vdda vssa

* Tie the held pair to vcm, 1 Mohm a side
* The held pair then rests near the drivers' common mode instead of drifting to VSSA. The tie is off
* in power-down, where the weak pull-down in bridge_clamp takes the pair to VSSA.
xsp outp settle tie_p vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn outn settle tie_n vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp tie_p vcm vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrn tie_n vcm vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* Floor each output at VSSA
* Each follower is four times the bias diode in bridge_hold and stays off while its output is above
* VSSA. When a falling supply drags an output down through the driver's Miller capacitor, the
* follower sources the current from VDDA before the junctions conduct.
xfp vdda floor outp vssa sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfn vdda floor outn vssa sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bridge_floor
