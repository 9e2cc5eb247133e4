jonpzdrv supply current testbench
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

* enable at 0.2 ms at mid-code
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0x80
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.2m
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save outp outn i(vdda)
tran 2u 14m 0 20u
meas tran i_vdda avg i(vdda) from=12m to=14m
let diff = v(outp) - v(outn)
meas tran out_80 avg diff from=13m to=14m
.endc
.end
