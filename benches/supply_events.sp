jonpzdrv supply events testbench
.include ../cells/channel.spice
.include stimulus.spice
.param case=1

* Pick the code, the piezo, the ramp and the event of each case
* Cases 1 and 2 ramp VDDA from 0 V with PD low and then brown out to 1.8 V for 5 ms, at code 00 into
* 10 nF after a 10 us ramp and at code 80 into 1 nF after a 1 ms ramp. Cases 3 and 4 ramp up the same
* two ways at code FF, into 10 nF and 1 nF, and dip to 1.5 V for 50 us with 10 us edges. Case 5 ramps
* up in 10 us at code 80 into 10 nF and steps VDDA by 0.5 V in 10 us inside its operating range, first
* towards the middle of the range and then the other way where there is room, each for 2 ms, and
* then to the far end of the range in 100 us. A set_ parameter of 0 or more takes the place of the
* case's own choice (set_event 0 for the brown-out, 1 for the dip, 2 for the steps), which the
* supply_matrix target uses.
.param case_code={case == 1 ? 0 : (case == 2 || case == 5 ? 128 : 255)}
.param case_load={case == 2 || case == 4 ? 1n : 10n}
.param case_ramp={case == 1 || case == 3 || case == 5 ? 10u : 1m}
.param case_event={case <= 2 ? 0 : (case <= 4 ? 1 : 2)}
.param set_code=-1 set_load=-1 set_ramp=-1 set_event=-1
.param code={set_code >= 0 ? set_code : case_code}
.param cpiezo={set_load >= 0 ? set_load : case_load}
.param ramp={set_ramp >= 0 ? set_ramp : case_ramp}
.param event={set_event >= 0 ? set_event : case_event}
.param step=0.5
.param step_first={vdd - step >= 2.999 ? 0 - step : step}
.param step_second={vdd + step <= 4.501 && vdd - step >= 2.999 ? step : step_first}
.param range_end={vdd < 3.75 ? 4.5 : 3.0}
.param low={event > 1.5 ? vdd + step_first : (event > 0.5 ? 1.5 : 1.8)}
.param width={event > 1.5 ? 2m : (event > 0.5 ? 50u : 5m)}
.param edge=10u
.param wide_edge=100u
.param tevent=7m
.param tback={tevent + 2*edge + width}
.param tsecond={tback + 2m}
.param second={event > 1.5 ? vdd + step_second : vdd}
.param tthird={tsecond + 2*edge + width + 2m}
.param third={event > 1.5 ? range_end : vdd}
.csparam stop_time={event > 1.5 ? tthird + 2*wide_edge + width + 2.3m : (event > 0.5 ? 15m : 19.1m)}
.csparam event_kind={event}
.csparam t_steps={tevent}
.csparam t_wide={tthird}

* supplies, the logic supply on from the start
vdda vdda 0 pwl(0 0 0.1m 0 {0.1m+ramp} {vdd} {tevent} {vdd} {tevent+edge} {low}
+ {tevent+edge+width} {low} {tback} {vdd} {tsecond} {vdd} {tsecond+edge} {second}
+ {tsecond+edge+width} {second} {tsecond+2*edge+width} {vdd} {tthird} {vdd} {tthird+wide_edge} {third}
+ {tthird+wide_edge+width} {third} {tthird+2*wide_edge+width} {vdd})
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cpiezo}
catest atest 0 100p

* PD low and the code set before VDDA rises
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0={code}
xpd pd logic_source vl={vdd_logic}
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

.control
set num_threads=1
save vdda outp outn xdut.xcore.hold
option method=gear
* Run each case about 7 ms past the end of its event, to 19.1 ms after a brown-out and 15 ms after
* a dip. A 50 us cap on the step reads the recovery to 0.5% of its 10 ms limit and takes about 30%
* less time than 10 us.
tran 1u $&stop_time 0 50u
echo "event_kind = $&event_kind"
echo "t_steps = $&t_steps"
echo "t_wide = $&t_wide"
set wr_singlescale
set wr_vecnames
wrdata supply_events.dat v(vdda) v(outp) v(outn) v(xdut.xcore.hold)
.endc
.end
