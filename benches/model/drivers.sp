jonpzdrv model drivers
.param edge=10n

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* bandgap for the drivers' bias, enabled at the references run's enable edge
xlspd pd pdn pdn_b vdd_logic vdda 0 level_shifter_set
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1={t_enable}
xbg vbg ib_ref ib_tia ib_drvp ib_drvn ib_test ib_hold armed bg_loop bg_loop pdn pdn_b vdda 0 bandgap
rref ib_ref 0 1meg
rtia ib_tia 0 1meg
rtest ib_test 0 1meg
rhold ib_hold 0 1meg

* VCM, VREFL and VDAC replay the references run from the sources above: code FF through the wake-up,
* code 00 from 4 ms, then each holds its last level

* hold released where the references run released it
vhold hold 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
vholdb hold_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd})

* bridge with the piezo
xdrvp vdac fbp outp ib_drvp hold hold_b vdda 0 driver
xdrvn vcm fbn outn ib_drvn hold hold_b vdda 0 driver
xgain outp fbp outn fbn vdac vcm vrefl 0 gain_network
xclamp outp outn hold hold_b vdda 0 bridge_clamp
xpiezo outp outn piezo c={cload}

* wire loads as in the channel
cw_fbp fbp 0 30f
cw_fbn fbn 0 30f
cw_outp outp 0 1p
cw_outn outn 0 1p

.tran 2u {t_end} 0 10u
.options klu

.control
set num_threads=1
save outp outn
run
set wr_singlescale
set wr_vecnames
wrdata drivers.dat v(outp) v(outn)
.endc
.end
