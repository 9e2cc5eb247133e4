jonpzdrv bandgap start-up testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n

* VDDA ramps up in 1 ms with the channel enabled, later dips to 1.0 V for 50 us
vdda vdda 0 pwl(0 0 0.1m 0 1.1m {vdd} 10m {vdd} 10.01m 1.0 10.06m 1.0 10.07m {vdd})
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* power down from 5 ms to 6 ms
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0x80
xpd pd logic_source vl={vdd_logic} v0=0 v1=1 v2=0 t1=5m t2=6m
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save vdda vdd_logic pd xdut.xcore.vbg outp outn
* Integrate with Gear, because the trapezoidal rule rings from step to step through power-down
* and crawled past ten minutes at fs, 3.0 V, 85 C.
option method=gear

* Cap the step at 10 us. Each settling time is read to the step, which is 0.5% of the 2 ms limit.
tran 1u 14m 0 10u
meas tran vdda_level find v(vdda) at=4m
meas tran logic_level find v(vdd_logic) at=4m
let vdda_edge = 0.9 * vdda_level
let logic_edge = 0.5 * logic_level
let vdda_top = 0.999 * vdda_level
meas tran t_ramp when v(vdda)=$&vdda_edge rise=1
meas tran t_disable when v(pd)=$&logic_edge rise=1
meas tran t_enable when v(pd)=$&logic_edge fall=1
meas tran t_dip_start when v(vdda)=$&vdda_top fall=1
meas tran t_dip when v(vdda)=$&vdda_edge rise=2
meas tran vbg_final avg v(xdut.xcore.vbg) from=4.5m to=5m
let vbg = v(xdut.xcore.vbg)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vbg
let diff = v(outp) - v(outn)
wrdata startup_diff.dat diff
.endc
.end
