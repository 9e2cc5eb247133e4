jonpzdrv ATEST testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo and the tester load
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* The tester grounds its load between selections, so each selection starts from 0 V.
stester atest 0 discharge 0 tester_relay
vdischarge discharge 0 pwl(0 1 2.5m 1 2.501m 0 3.35m 0 3.351m 1 3.55m 1 3.551m 0 4.35m 0 4.351m 1 4.55m 1 4.551m 0)
.model tester_relay sw vt=0.5 ron=10 roff=1e13

* Select VBG, VREFL and VDAC in turn: TSEL changes as TPRE rises, the gate closes as TPRE falls
* 100 us later, and the node is read 200 us after the selection.
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0x80
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.1m
xtpre tpre logic_source vl={vdd_logic} v0=0 v1=1 v2=0 v3=1 v4=0 v5=1 v6=0 t1=3m t2=3.1m t3=4m t4=4.1m t5=5m t6=5.1m
xtsel1 tsel1 logic_source vl={vdd_logic} v0=0 v1=1 v2=0 v3=1 v4=0 t1=4m t2=4.3m t3=5m t4=5.3m
xtsel0 tsel0 logic_source vl={vdd_logic} v0=0 v1=1 v2=0 v3=1 v4=0 t1=3m t2=3.3m t3=5m t4=5.3m

.control
set num_threads=1
save atest xdut.xcore.vbg xdut.xcore.vrefl xdut.xcore.vdac xdut.xcore.xbg.core_a
tran 1u 5.4m 0 5u
meas tran vbg_before find v(xdut.xcore.vbg) at=2.99m
meas tran vbg_atest find v(atest) at=3.2m
meas tran vrefl_before find v(xdut.xcore.vrefl) at=3.99m
meas tran vrefl_atest find v(atest) at=4.2m
meas tran vdac_before find v(xdut.xcore.vdac) at=4.99m
meas tran vdac_atest find v(atest) at=5.2m
meas tran core_run find v(xdut.xcore.xbg.core_a) at=2.9m
meas tran core_min min v(xdut.xcore.xbg.core_a) from=2.9m to=5.4m
set wr_singlescale
set wr_vecnames
wrdata atest.dat v(atest) v(xdut.xcore.vbg) v(xdut.xcore.vrefl) v(xdut.xcore.vdac)
.endc
.end
