jonpzdrv supply sequencing testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param ramp=1m

* VDDA ramps up with the logic supply absent; the logic supply arrives 1 ms after the ramp ends
vdda vdda 0 pwl(0 0 0.1m 0 {0.1m+ramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {1.1m+ramp} 0 {1.11m+ramp} {vdd_logic})

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* Register outputs follow the logic supply: PD at its reset value 1, the code at a stray FF and the
* test inputs at their reset value 0.
bpd pdsrc 0 v = v(vdd_logic)
rpd pdsrc pd 1k
bcode codesrc 0 v = v(vdd_logic)
rc7 codesrc c7 1k
rc6 codesrc c6 1k
rc5 codesrc c5 1k
rc4 codesrc c4 1k
rc3 codesrc c3 1k
rc2 codesrc c2 1k
rc1 codesrc c1 1k
rc0 codesrc c0 1k
vtpre tpre 0 0
vtsel1 tsel1 0 0
vtsel0 tsel0 0 0

.control
set num_threads=1
save i(vdda) vdda vdd_logic outp outn atest
tran 1u 4m 0 5u
meas tran vdda_level find v(vdda) at=3.9m
let vdda_edge = 0.99 * vdda_level
meas tran t_up when v(vdda)=$&vdda_edge rise=1
meas tran t_logic when v(vdd_logic)=0.8 rise=1
* End the absent window as the logic supply leaves 0 V, because the shifters' switching charge
* on its edge is not a static current.
meas tran t_logic_start when v(vdd_logic)=0.01 rise=1
let absent_from = t_up + 0.2m
let late_from = t_logic + 0.5m
meas tran i_absent avg i(vdda) from=$&absent_from to=$&t_logic_start
meas tran i_late avg i(vdda) from=$&late_from to=4m
let piezo = abs(v(outp) - v(outn))
meas tran piezo_max max piezo from=$&t_up to=4m
meas tran common_max max v(outp) from=$&t_up to=4m
meas tran atest_max max v(atest) from=$&t_up to=4m
.endc
.end
