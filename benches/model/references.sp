jonpzdrv model references
.param edge=10n

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* power-down shifter, enabled at 0.2 ms
xlspd pd pdn pdn_b vdd_logic vdda 0 level_shifter_set
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.2m

* references
xbg vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold armed bg_loop bg_loop pdn pdn_b vdda 0 bandgap
xrb vbg vcm vrefl rb_loop rb_loop ib_ref pdn pdn_b vdda 0 refbuf

* Load the unused bias outputs with 1 Mohm, about the drop of the diodes that they feed.
rdrvp ib_drvp 0 1meg
rdrvn ib_drvn 0 1meg
rtest ib_test 0 1meg

* code FF until 7 ms, then code 00, at VDDA through 1 kohm
von on 0 pwl(0 {vdd} 7m {vdd} {7m+edge} 0)
voff off 0 pwl(0 0 7m 0 {7m+edge} {vdd})
rb7 on b7 1k
rb6 on b6 1k
rb5 on b5 1k
rb4 on b4 1k
rb3 on b3 1k
rb2 on b2 1k
rb1 on b1 1k
rb0 on b0 1k
rbn7 off bn7 1k
rbn6 off bn6 1k
rbn5 off bn5 1k
rbn4 off bn4 1k
rbn3 off bn3 1k
rbn2 off bn2 1k
rbn1 off bn1 1k
rbn0 off bn0 1k

* ladder, virtual ground and hold
xlad vrefl vcm iout vdac b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 ladder
xtia vcm iout vdac ib_tia pdn pdn_b vdda 0 vgamp
xhold vcm vbg iout armed ib_hold hold hold_b hold_clamp hold_clamp_b settle floor pdn pdn_b vdda 0 bridge_hold

* Stand in for the drivers' inputs with ideal virtual grounds, so the gain network loads VDAC, VCM
* and VREFL as it does in the bridge while the drivers' own outputs carry nothing here.
efbp fbp 0 vdac 0 1
efbn fbn 0 vcm 0 1
xgain outp fbp outn fbn vdac vcm vrefl 0 gain_network

* wire loads as in the channel
cw_vbg vbg 0 50f
cw_vcm vcm 0 150f
cw_vrefl vrefl 0 80f
cw_vdac vdac 0 80f
cw_pd pdn 0 100f
cw_pdb pdn_b 0 100f
cw_hold hold 0 100f
cw_holdb hold_b 0 100f
cw_hold_clamp hold_clamp 0 100f
cw_hold_clamp_b hold_clamp_b 0 100f
cw_settle settle 0 50f
cw_floor floor 0 50f

.control
set num_threads=1
save vbg vcm vrefl vdac iout hold hold_clamp pd vdd_logic vdda
option method=gear
tran 1u 8m 0 5u
meas tran logic_level find v(vdd_logic) at=0.1m
meas tran vdda_level find v(vdda) at=0.1m
let logic_edge = 0.5 * logic_level
let hold_edge = 0.5 * vdda_level
meas tran t_enable when v(pd)=$&logic_edge fall=1
meas tran t_release when v(hold)=$&hold_edge fall=1
meas tran t_clamp when v(hold_clamp)=$&hold_edge fall=1
meas tran vbg_level avg v(vbg) from=6.6m to=7m
meas tran vcm_level avg v(vcm) from=6.6m to=7m
meas tran vrefl_level avg v(vrefl) from=6.6m to=7m
meas tran vdac_ff avg v(vdac) from=6.6m to=7m
meas tran vdac_00 avg v(vdac) from=7.6m to=8m
meas tran hold_max max v(hold) from=3m to=8m
set wr_singlescale
set wr_vecnames
wrdata references.dat v(vcm) v(vrefl) v(vdac) v(iout)
.endc
.end
