jonpzdrv reference buffer loop testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param release=1
.param select=0

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the reference buffer loop opened
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest
+ bg_loop bg_loop probe_a probe_b tia_loop tia_loop drvp_loop drvp_loop drvn_loop drvn_loop channel_core
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* Tian probe: voltage in series, current into the driving side
vinj probe_b probe_a dc 0 ac 1
iinj 0 probe_a dc 0 ac 0

* enabled at 0.1 ms at mid-code; select = 1 closes the VREFL gate onto the tester load
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0x80
xpd pd logic_source vl={vdd_logic} v0={release} v1=0 t1=0.1m
vtpre tpre 0 0
vtsel1 tsel1 0 {vdd_logic*select*1}
vtsel0 tsel0 0 {vdd_logic*select*0}

.control
set num_threads=1
.endc
.include loop_point.spice
.control

* saturation margin of tails and loads, |VDS| - |VDSAT|
let sat_tail = abs(@m.xdut.xrb.xm5_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xrb.xm5_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_tail_v = $&sat_tail"
* The PMOS mirror into drive, whose headroom the follower's gate-source voltage takes
let sat_drive = abs(@m.xdut.xrb.xm13_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xrb.xm13_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_drive_v = $&sat_drive"
let sat_min = sat_tail
if sat_drive < sat_min
  let sat_min = sat_drive
end
echo "sat_min_v = $&sat_min"
.endc

.include loop_cases.spice
.end
