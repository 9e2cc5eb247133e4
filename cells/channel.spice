* jonpzdrv channel
.subckt channel_core vdda vssa vdd_logic code7 code6 code5 code4 code3 code2 code1 code0 pd tpre tsel1 tsel0
+ outp outn atest
+ bg_drive bg_gate rb_tap rb_inn lad_iout tia_inn fbp drvp_inn fbn drvn_inn

* level shifters
xls7 code7 b7 bn7 vdd_logic vdda vssa level_shifter
xls6 code6 b6 bn6 vdd_logic vdda vssa level_shifter
xls5 code5 b5 bn5 vdd_logic vdda vssa level_shifter
xls4 code4 b4 bn4 vdd_logic vdda vssa level_shifter
xls3 code3 b3 bn3 vdd_logic vdda vssa level_shifter
xls2 code2 b2 bn2 vdd_logic vdda vssa level_shifter
xls1 code1 b1 bn1 vdd_logic vdda vssa level_shifter
xls0 code0 b0 bn0 vdd_logic vdda vssa level_shifter
xlspd pd pdn pdn_b vdd_logic vdda vssa level_shifter_set
xlspre tpre pre pre_b vdd_logic vdda vssa level_shifter
xlss1 tsel1 s1 s1_b vdd_logic vdda vssa level_shifter
xlss0 tsel0 s0 s0_b vdd_logic vdda vssa level_shifter

* references
xbg vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold armed bg_drive bg_gate pdn pdn_b vdda vssa bandgap
xrb vbg vcm vrefl rb_tap rb_inn ib_ref pdn pdn_b vdda vssa refbuf

* ladder and virtual ground
xlad vrefl vcm lad_iout vdac b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vssa ladder
xtia vcm tia_inn vdac ib_tia pdn pdn_b vdda vssa vgamp

* bridge drivers
* The hold keeps the drivers off and the clamp closed until the supply and the references are up,
* and opens the clamp about 1 ms after the drivers. Until then the drivers run at a sixth of their
* class-AB sink limit.
xhold vcm vbg tia_inn armed ib_hold hold hold_b hold_clamp hold_clamp_b settle floor pdn pdn_b vdda vssa bridge_hold
xdrvp vdac drvp_inn outp ib_drvp hold hold_b hold_clamp_b vdda vssa driver
xdrvn vcm drvn_inn outn ib_drvn hold hold_b hold_clamp_b vdda vssa driver cc_length=27
xgain outp fbp outn fbn vdac vcm vrefl vssa gain_network
xclamp outp outn hold_clamp hold_clamp_b vdda vssa bridge_clamp
xfloor outp outn vcm settle floor vdda vssa bridge_floor

* test mux
xmux vbg vrefl vdac atest pre pre_b s1 s1_b s0 s0_b ib_test vdda vssa atest_mux

* estimated wire loads
cw_vbg vbg vssa 50f
cw_vcm vcm vssa 150f
cw_vrefl vrefl vssa 80f
cw_vdac vdac vssa 80f
cw_fbp fbp vssa 30f
cw_fbn fbn vssa 30f
cw_outp outp vssa 1p
cw_outn outn vssa 1p
cw_atest atest vssa 1p
cw_pd pdn vssa 100f
cw_pdb pdn_b vssa 100f
cw_hold hold vssa 100f
cw_holdb hold_b vssa 100f
cw_hold_clamp hold_clamp vssa 100f
cw_hold_clamp_b hold_clamp_b vssa 100f
cw_settle settle vssa 50f
cw_floor floor vssa 50f
.ends channel_core

* The loop-probe pairs are joined here, so channel_core is the channel with its loops closed.
.subckt channel vdda vssa vdd_logic code7 code6 code5 code4 code3 code2 code1 code0 pd tpre tsel1 tsel0
+ outp outn atest
xcore vdda vssa vdd_logic code7 code6 code5 code4 code3 code2 code1 code0 pd tpre tsel1 tsel0
+ outp outn atest
+ bg_loop bg_loop rb_loop rb_loop tia_loop tia_loop drvp_loop drvp_loop drvn_loop drvn_loop channel_core
.ends channel
