jonpzdrv function testbench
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

* enable at 0.2 ms, then step the code up through 00 33 80 CC FF
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0x00 k1=0x33 k2=0x80 k3=0xCC k4=0xFF
+ t1=10m t2=14m t3=18m t4=22m
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.2m
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save outp outn xdut.xcore.vcm xdut.xcore.vrefl
tran 2u 26m 0 20u
let diff = v(outp) - v(outn)
meas tran out_00 avg diff from=9.8m to=10m
meas tran out_33 avg diff from=13.8m to=14m
meas tran out_80 avg diff from=17.8m to=18m
meas tran out_cc avg diff from=21.8m to=22m
meas tran out_ff avg diff from=25.8m to=26m
let vcm_vrefl = v(xdut.xcore.vcm) - v(xdut.xcore.vrefl)
meas tran refdiff avg vcm_vrefl from=25.8m to=26m
.endc
.end
