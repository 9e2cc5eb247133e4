jonpzdrv bandgap drift testbench

* supplies
vdda vdda 0 {vdd}

* Bandgap with its loop closed, enabled, each bias output into its consumer's diode
xbg vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold armed bg_loop bg_loop pd pd_b vdda 0 bandgap
.param release=1
vpd pd 0 pwl(0 {vdd*release} 0.1m {vdd*release} 0.10001m 0)
vpdb pd_b 0 pwl(0 {vdd*(1-release)} 0.1m {vdd*(1-release)} 0.10001m {vdd})
xdref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtia ib_tia ib_tia 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddp ib_drvp ib_drvp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddn ib_drvn ib_drvn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtest ib_test ib_test 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhold ib_hold ib_hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vbg vbg 0 50f

.control
set num_threads=1
save vbg

* settle from a power-down release at both ends of the range
option temp=-40
tran 1u 3m 0 5u
meas tran tran_vbg_cold avg v(vbg) from=2.5m to=3m
option temp=85
tran 1u 3m 0 5u
meas tran tran_vbg_hot avg v(vbg) from=2.5m to=3m

* sweep enabled from the start
alterparam release=0
reset
dc temp -40 85 5
let vbg_out = v(vbg)
set wr_singlescale
set wr_vecnames
wrdata bandgap_tc.dat vbg_out
.endc
.end
