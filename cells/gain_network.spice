* Bridge gain network

.subckt gain_network outp fbp outn fbn vdac vcm vrefl vssa

* Every leg is a string of identical 1 Mohm units (w=0.35, l=1000). The length buys the area for a
* 0.09% sigma on the drv N gain ratio and keeps Ri_n parallel Rs_n above 0.8 Mohm at low sheet
* resistance.

* drv P feedback, six units
xrfp1 outp fp1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp2 fp1 fp2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp3 fp2 fp3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp4 fp3 fp4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp5 fp4 fp5 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp6 fp5 fbp vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* drv P ground leg, four units for a gain of 2.5
xrgp1 fbp gp1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrgp2 gp1 gp2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrgp3 gp2 gp3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrgp4 gp3 vcm vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* drv N feedback, five units
xrfn1 outn fn1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn2 fn1 fn2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn3 fn2 fn3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn4 fn3 fn4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn5 fn4 fbn vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* drv N input leg, two units for a gain of 2.5
xrin1 vdac in1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrin2 in1 fbn vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* drv N offset leg, five units to equal Rf_n
xrsn1 vrefl sn1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrsn2 sn1 sn2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrsn3 sn2 sn3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrsn4 sn3 sn4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xrsn5 sn4 fbn vssa sky130_fd_pr__res_high_po w=0.35 l=1000

.ends gain_network
