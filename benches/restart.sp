jonpzdrv bandgap restart testbench
.include ../cells/channel.spice
.include stimulus.spice
.param case=1
.param cload=10n
.param ramp=3m

* Pick the sequence of each case
* Case 1 brings VDDA up in 100 us with PD high, clears PD at 0.3 ms at code FF, and then sets PD for
* 5, 10, 20, 50 and 160 us, 7 ms apart, as two register writes in a row would. Case 2 ramps VDDA from
* 0 V in the time ramp with PD low at code 80.
.param ramp_time={ramp}
.param rise={case == 1 ? 100u : ramp_time}
.param pd_first={case == 1 ? 1 : 0}
.param gap=7m
.param t1=7m
.param t2={t1 + gap}
.param t3={t2 + gap}
.param t4={t3 + gap}
.param t5={t4 + gap}
.param code={case == 1 ? 255 : 128}

* Force a time point every 0.5 us where the start-up acts: through 2.2 ms from each power-down in case
* 1, and from the start of the ramp to 1 ms past its end in case 2. Elsewhere the step may grow to
* 10 us, as in the wake-up testbench.
.param fine=0.5u
.param window={case == 1 ? 2.2m : ramp_time + 1m}
.param fine_count={window / (2*fine)}
vfine1 fine1 0 pulse(0 1 {case == 1 ? t1 : 0.1m} {fine} {fine} 0 {2*fine} {fine_count})
vfine2 fine2 0 pulse(0 1 {case == 1 ? t2 : 1} {fine} {fine} 0 {2*fine} {fine_count})
vfine3 fine3 0 pulse(0 1 {case == 1 ? t3 : 1} {fine} {fine} 0 {2*fine} {fine_count})
vfine4 fine4 0 pulse(0 1 {case == 1 ? t4 : 1} {fine} {fine} 0 {2*fine} {fine_count})
vfine5 fine5 0 pulse(0 1 {case == 1 ? t5 : 1} {fine} {fine} 0 {2*fine} {fine_count})
rfine1 fine1 0 1k
rfine2 fine2 0 1k
rfine3 fine3 0 1k
rfine4 fine4 0 1k
rfine5 fine5 0 1k
.csparam stop_time={case == 1 ? t5 + gap : rise + 4.1m}
.csparam pulses={case == 1 ? 5 : 0}

* supplies
vdda vdda 0 pwl(0 0 0.1m 0 {0.1m+rise} {vdd})
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* PD from a 1.8 V source through 1 kohm with 10 ns edges; in case 2 it stays low
vpd pd_drive 0 pwl(0 {vdd_logic*pd_first} 0.3m {vdd_logic*pd_first} {0.3m+10n} 0
+ {t1} 0 {t1+10n} {vdd_logic*pd_first} {t1+5u} {vdd_logic*pd_first} {t1+5u+10n} 0
+ {t2} 0 {t2+10n} {vdd_logic*pd_first} {t2+10u} {vdd_logic*pd_first} {t2+10u+10n} 0
+ {t3} 0 {t3+10n} {vdd_logic*pd_first} {t3+20u} {vdd_logic*pd_first} {t3+20u+10n} 0
+ {t4} 0 {t4+10n} {vdd_logic*pd_first} {t4+50u} {vdd_logic*pd_first} {t4+50u+10n} 0
+ {t5} 0 {t5+10n} {vdd_logic*pd_first} {t5+160u} {vdd_logic*pd_first} {t5+160u+10n} 0)
rpd pd_drive pd 1k
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0={code}
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save vdda pd xdut.xcore.vbg outp outn
* Solve with a tight relative tolerance: looser settings, and coarser steps, move where a restart
* lands after a short power-down.
option reltol=1e-4 method=gear
tran 0.5u $&stop_time 0 10u
echo "pulses = $&pulses"
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(vdda) v(pd) v(xdut.xcore.vbg) diff
.endc
.end
