jonpzdrv model wake-up on transistors

* VDDA comes from the lines above, with a dip where the case has one
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* code from the start, enabled at t_enable, test mux off
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0={code}
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1={t_enable}
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

* Cap the time step at 10 us as the wakeup testbench does.
.tran 2u {t_end} 0 10u
.options klu

.control
set num_threads=1
save outp outn vdda
run
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat diff v(vdda)
.endc
.end
