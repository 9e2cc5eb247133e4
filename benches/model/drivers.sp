jonpzdrv model drivers
.param edge=10n

* VDDA comes from the lines above, as in the references run
vlogic vdd_logic 0 {vdd_logic}

* bandgap for the drivers' bias, enabled at the references run's enable edge
xlspd pd pdn pdn_b vdd_logic vdda 0 level_shifter_set
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1={t_enable}
xbg vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold armed bg_loop bg_loop pdn pdn_b vdda 0 bandgap
rref ib_ref 0 1meg
rtia ib_tia 0 1meg
rtest ib_test 0 1meg

* VCM, VREFL, VDAC and IOUT replay the references run from the sources above, and each then holds
* its last level

* hold from the replayed references, so it releases the drivers and the clamp as in the channel
xhold vcm vbg iout armed ib_hold hold hold_b hold_clamp hold_clamp_b settle floor pdn pdn_b vdda 0 bridge_hold

* bridge with the piezo
xdrvp vdac fbp outp ib_drvp hold hold_b hold_clamp_b vdda 0 driver
xdrvn vcm fbn outn ib_drvn hold hold_b hold_clamp_b vdda 0 driver cc_length=27
xgain outp fbp outn fbn vdac vcm vrefl 0 gain_network
xclamp outp outn hold_clamp hold_clamp_b vdda 0 bridge_clamp
xfloor outp outn vcm settle floor vdda 0 bridge_floor
xpiezo outp outn piezo c={cload}

* wire loads as in the channel
cw_fbp fbp 0 30f
cw_fbn fbn 0 30f
cw_outp outp 0 1p
cw_outn outn 0 1p
cw_vbg vbg 0 50f
cw_hold hold 0 100f
cw_holdb hold_b 0 100f
cw_hold_clamp hold_clamp 0 100f
cw_hold_clamp_b hold_clamp_b 0 100f
cw_settle settle 0 50f
cw_floor floor 0 50f

.tran 2u {t_end} 0 10u
.options klu

.control
set num_threads=1
save outp outn hold hold_clamp vdda
run
meas tran vdda_level find v(vdda) at=0.1m
let hold_edge = 0.5 * vdda_level
meas tran t_clamp when v(hold_clamp)=$&hold_edge fall=1
set wr_singlescale
set wr_vecnames
wrdata drivers.dat v(outp) v(outn) v(hold) v(hold_clamp) v(vdda)
.endc
.end
