jonpzdrv ATEST testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param sequence=1

* Pick the sequence
* Sequence 1 selects VBG, VREFL and VDAC 1 ms apart from 3 ms on at code 80, with 100 us of
* precharge, and the tester grounds its load between selections. Sequence 2 waits for the output to
* settle at code FF and runs them 0.5 ms apart from 7 ms on as the register interface does at
* 4.4 MHz (TPRE high for 400 clocks, 91 us), from 1.8 V buffers through 100 ohm with 2 ns edges, and
* the load keeps its level from one selection to the next.
.param spacing={sequence == 1 ? 1m : 0.5m}
.param precharge={sequence == 1 ? 100u : 91u}
.param code={sequence == 1 ? 128 : 255}
.param edge={sequence == 1 ? 10n : 2n}
.param rs={sequence == 1 ? 1k : 100}
.param relay={sequence == 1 ? 1 : 0}
.param t_vbg={sequence == 1 ? 3m : 7m}
.param t_vrefl={t_vbg + spacing}
.param t_vdac={t_vbg + 2*spacing}
.csparam before_vbg={t_vbg - 10u}
.csparam before_vrefl={t_vrefl - 10u}
.csparam before_vdac={t_vdac - 10u}
.csparam read_vbg={t_vbg + 200u}
.csparam read_vrefl={t_vrefl + 200u}
.csparam read_vdac={t_vdac + 200u}
.csparam stop_time={t_vdac + 400u}

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo and the tester load
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* The tester grounds its load until the first selection, and in sequence 1 between selections.
stester atest 0 discharge 0 tester_relay
vdischarge discharge 0 pwl(0 1 2.5m 1 2.501m 0 {t_vbg+350u} 0 {t_vbg+351u} {relay} {t_vbg+550u} {relay}
+ {t_vbg+551u} 0 {t_vrefl+350u} 0 {t_vrefl+351u} {relay} {t_vrefl+550u} {relay} {t_vrefl+551u} 0)
.model tester_relay sw vt=0.5 ron=10 roff=1e13

* Select VBG, VREFL and VDAC in turn: TSEL changes as TPRE rises, the gate closes as TPRE falls,
* TSEL clears 300 us after the selection, and the node is read 200 us after the selection.
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0={code}
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.1m
xtpre tpre logic_source vl={vdd_logic} v0=0 v1=1 v2=0 v3=1 v4=0 v5=1 v6=0 t1={t_vbg} t2={t_vbg+precharge}
+ t3={t_vrefl} t4={t_vrefl+precharge} t5={t_vdac} t6={t_vdac+precharge} edge={edge} rs={rs}
xtsel1 tsel1 logic_source vl={vdd_logic} v0=0 v1=1 v2=0 v3=1 v4=0 t1={t_vrefl} t2={t_vrefl+300u}
+ t3={t_vdac} t4={t_vdac+300u} edge={edge} rs={rs}
xtsel0 tsel0 logic_source vl={vdd_logic} v0=0 v1=1 v2=0 v3=1 v4=0 t1={t_vbg} t2={t_vbg+300u}
+ t3={t_vdac} t4={t_vdac+300u} edge={edge} rs={rs}

.control
set num_threads=1
save atest xdut.xcore.vbg xdut.xcore.vrefl xdut.xcore.vdac xdut.xcore.xbg.core_a
tran 1u $&stop_time 0 5u
meas tran vbg_before find v(xdut.xcore.vbg) at=$&before_vbg
meas tran vbg_atest find v(atest) at=$&read_vbg
meas tran vrefl_before find v(xdut.xcore.vrefl) at=$&before_vrefl
meas tran vrefl_atest find v(atest) at=$&read_vrefl
meas tran vdac_before find v(xdut.xcore.vdac) at=$&before_vdac
meas tran vdac_atest find v(atest) at=$&read_vdac
meas tran core_run find v(xdut.xcore.xbg.core_a) at=$&before_vbg
meas tran core_min min v(xdut.xcore.xbg.core_a) from=$&before_vbg to=$&stop_time
set wr_singlescale
set wr_vecnames
wrdata atest.dat v(atest) v(xdut.xcore.vbg) v(xdut.xcore.vrefl) v(xdut.xcore.vdac)
.endc
.end
