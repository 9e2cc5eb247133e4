jonpzdrv model channel on transistors

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* enabled at t_enable, test mux off; the code bits come from the sources above
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1={t_enable}
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

* Cap the time step at 10 us as the wakeup testbench does, so each code's last 0.2 ms holds about 20
* points. KLU solves the channel faster than Sparse.
.tran 2u {t_end} 0 10u
.options klu

.control
set num_threads=1
save outp outn
run
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata channel.dat diff
.endc
.end
