jonpzdrv bandgap drift testbench

* supplies
vdda vdda 0 {vdd}

* Bandgap with its loop closed, enabled, each bias output into its consumer's diode
xbg vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold armed bg_loop bg_loop pd pd_b vdda 0 bandgap
vpd pd 0 0
vpdb pd_b 0 {vdd}
xdref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtia ib_tia ib_tia 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddp ib_drvp ib_drvp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddn ib_drvn ib_drvn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtest ib_test ib_test 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vbg vbg 0 50f

.control
set num_threads=1
save vbg
dc temp -40 85 5
let vbg_out = v(vbg)
set wr_singlescale
set wr_vecnames
wrdata bandgap_tc.dat vbg_out
.endc
.end
