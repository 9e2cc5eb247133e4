jonpzdrv code step testbench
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

* settle at code FF, write 00 in one step at 6 ms and FF again at 10 ms
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0xFF k1=0x00 t1=6m k2=0xFF t2=10m
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.2m
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save outp outn vdda c7 vdd_logic
tran 2u 14m 0 10u
meas tran outp_min min v(outp) from=6m to=14m
meas tran outn_min min v(outn) from=6m to=14m
meas tran outp_max max v(outp) from=6m to=14m
meas tran outn_max max v(outn) from=6m to=14m
meas tran vdda_level avg v(vdda) from=6m to=14m

* step edges on the top code bit
meas tran logic_level find v(vdd_logic) at=0.1m
let logic_edge = 0.5 * logic_level
meas tran t_down when v(c7)=$&logic_edge fall=1
meas tran t_up when v(c7)=$&logic_edge rise=1
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata codestep.dat diff
.endc
.end
