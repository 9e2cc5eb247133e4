jonpzdrv power-down testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* settle at code FF, then power down at 12 ms from there
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0xFF
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 v2=1 t1=0.2m t2=12m
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save outp outn i(vdda) @m.xdut.xcore.xbg.xm17.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xbg.xm13_4.msky130_fd_pr__nfet_g5v0d10v5[id]
* Integrate with Gear, because the trapezoidal rule rings from step to step through power-down and
* left start-up branch readings of a few nanoamperes that no branch carries.
option method=gear
tran 2u 20m 0 20u
let diff = v(outp) - v(outn)
meas tran out_ff avg diff from=11.5m to=12m
meas tran outp_min min v(outp) from=12m to=20m
meas tran outn_min min v(outn) from=12m to=20m
let out_min = min(outp_min, outn_min)
echo "out_min = $&out_min"
meas tran i_vdda avg i(vdda) from=19m to=20m
* start-up branches: the injector's enable switch and the sense hold stack
let startup = abs(@m.xdut.xcore.xbg.xm17.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.xbg.xm13_4.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran i_startup avg startup from=19m to=20m
.endc
.end
