jonpzdrv model references
.param edge=10n

* VDDA, the code bits, the enable edge t_enable, the end t_end and the window of the settled levels
* (t_level to t_level_end) come from the lines above
vlogic vdd_logic 0 {vdd_logic}
.csparam t_end={t_end}
.csparam t_level={t_level}
.csparam t_level_end={t_level_end}

* power-down shifter, enabled at t_enable
xlspd pd pdn pdn_b vdd_logic vdda 0 level_shifter_set
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1={t_enable}

* references
xbg vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold armed bg_loop bg_loop pdn pdn_b vdda 0 bandgap
xrb vbg vcm vrefl rb_loop rb_loop ib_ref pdn pdn_b vdda 0 refbuf

* Load the unused bias outputs with 1 Mohm, about the drop of the diodes that they feed.
rdrvp ib_drvp 0 1meg
rdrvn ib_drvn 0 1meg
rtest ib_test 0 1meg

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
tran 1u $&t_end 0 5u
meas tran logic_level find v(vdd_logic) at=0.1m
meas tran vdda_level find v(vdda) at=0.1m
let logic_edge = 0.5 * logic_level
let hold_edge = 0.5 * vdda_level
meas tran t_enable when v(pd)=$&logic_edge fall=1
meas tran t_release when v(hold)=$&hold_edge fall=1
meas tran t_clamp when v(hold_clamp)=$&hold_edge fall=1
meas tran vbg_level avg v(vbg) from=$&t_level to=$&t_level_end
meas tran vcm_level avg v(vcm) from=$&t_level to=$&t_level_end
meas tran vrefl_level avg v(vrefl) from=$&t_level to=$&t_level_end
meas tran vdac_level avg v(vdac) from=$&t_level to=$&t_level_end
set wr_singlescale
set wr_vecnames
wrdata references.dat v(vcm) v(vrefl) v(vdac) v(iout) v(hold) v(hold_clamp) v(vdda)
.endc
.end
