jonpzdrv driver swing testbench
.include stimulus.spice
.param cload=10n

* Scale every reference with VBG 4% low, then 4% high, and hold code 00 and code FF for tcase each
.param low=0.96
.param high=1.04
.param span={0.502 * 255 / 256}
.param tcase=5m
.param tedge=10u

* supplies and the bias that the bandgap mirrors to each driver
vdda vdda 0 {vdd}
ibp vdda ib_drvp 110n
ibn vdda ib_drvn 110n

* enabled
vpd pd_drive 0 0
rpd pd_drive pd 1k
vpdb pdb_drive 0 {vdd}
rpdb pdb_drive pd_b 1k

* references, each through 1 kohm
vvcm vcm_drive 0 pwl(0 {1.25*low} {2*tcase} {1.25*low} {2*tcase+tedge} {1.25*high})
rvcm vcm_drive vcm 1k
vvrefl vrefl_drive 0 pwl(0 {0.748*low} {2*tcase} {0.748*low} {2*tcase+tedge} {0.748*high})
rvrefl vrefl_drive vrefl 1k
vvdac vdac_drive 0 pwl(0 {1.25*low} {tcase} {1.25*low} {tcase+tedge} {(1.25+span)*low}
+ {2*tcase} {(1.25+span)*low} {2*tcase+tedge} {1.25*high} {3*tcase} {1.25*high} {3*tcase+tedge} {(1.25+span)*high})
rvdac vdac_drive vdac 1k

* drivers and gain network, wired as in the channel
xdrvp vdac fbp outp ib_drvp pd pd_b pd_b vdda 0 driver
xdrvn vcm fbn outn ib_drvn pd pd_b pd_b vdda 0 driver cc_length=27
xgain outp fbp outn fbn vdac vcm vrefl 0 gain_network
cw_fbp fbp 0 30f
cw_fbn fbn 0 30f
cw_outp outp 0 1p
cw_outn outn 0 1p

* piezo
xpiezo outp outn piezo c={cload}

.control
set num_threads=1
save outp outn vcm vrefl vdac vdda
tran 2u 20m 0 10u
meas tran vdda_level avg v(vdda) from=19.8m to=20m
meas tran outp_low_00 avg v(outp) from=4.8m to=5m
meas tran outn_low_00 avg v(outn) from=4.8m to=5m
meas tran vcm_low_00 avg v(vcm) from=4.8m to=5m
meas tran vrefl_low_00 avg v(vrefl) from=4.8m to=5m
meas tran vdac_low_00 avg v(vdac) from=4.8m to=5m
meas tran outp_low_ff avg v(outp) from=9.8m to=10m
meas tran outn_low_ff avg v(outn) from=9.8m to=10m
meas tran vcm_low_ff avg v(vcm) from=9.8m to=10m
meas tran vrefl_low_ff avg v(vrefl) from=9.8m to=10m
meas tran vdac_low_ff avg v(vdac) from=9.8m to=10m
meas tran outp_high_00 avg v(outp) from=14.8m to=15m
meas tran outn_high_00 avg v(outn) from=14.8m to=15m
meas tran vcm_high_00 avg v(vcm) from=14.8m to=15m
meas tran vrefl_high_00 avg v(vrefl) from=14.8m to=15m
meas tran vdac_high_00 avg v(vdac) from=14.8m to=15m
meas tran outp_high_ff avg v(outp) from=19.8m to=20m
meas tran outn_high_ff avg v(outn) from=19.8m to=20m
meas tran vcm_high_ff avg v(vcm) from=19.8m to=20m
meas tran vrefl_high_ff avg v(vrefl) from=19.8m to=20m
meas tran vdac_high_ff avg v(vdac) from=19.8m to=20m
.endc
.end
