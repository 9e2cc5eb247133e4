jonpzdrv wake-up testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param code=255

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo, both outputs starting from 0 V
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p
.ic v(outp)=0 v(outn)=0

* code from the start, enable at 0.5 ms
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0={code}
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.5m
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save outp outn pd vdd_logic
tran 2u 12m 0 10u
meas tran logic_level find v(vdd_logic) at=0.1m
let logic_edge = 0.5 * logic_level
meas tran t_enable when v(pd)=$&logic_edge fall=1
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat diff
.endc
.end
