jonpzdrv virtual-ground amplifier loop testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param release=1
.param select=0

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the virtual-ground amplifier loop opened
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest
+ bg_loop bg_loop rb_loop rb_loop probe_a probe_b drvp_loop drvp_loop drvn_loop drvn_loop channel_core
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* Tian probe: voltage in series, current into the driving side
vinj probe_b probe_a dc 0 ac 1
iinj 0 probe_a dc 0 ac 0

* current into VDAC, for its impedance with the loop closed
izout 0 xdut.vdac dc 0 ac 0

* enabled at 0.1 ms at mid-code; select = 1 closes the VDAC gate onto the tester load
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0x80
xpd pd logic_source vl={vdd_logic} v0={release} v1=0 t1=0.1m
vtpre tpre 0 0
vtsel1 tsel1 0 {vdd_logic*select*1}
vtsel0 tsel0 0 {vdd_logic*select*1}

.control
set num_threads=1
.endc
.include loop_point.spice
.control

* saturation margin of tails and loads, |VDS| - |VDSAT|
let sat_tail = abs(@m.xdut.xtia.xmt1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xtia.xmt1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_tail_v = $&sat_tail"
let sat_min = sat_tail
echo "sat_min_v = $&sat_min"

* VDAC's impedance with the loop closed and the test mux open, where vgamp's output stage sees only
* VDAC's own load
save xdut.vdac
alter @vinj[acmag]=0
alter @izout[acmag]=1
ac dec 200 10k 100meg
let z_vdac = mag(v(xdut.vdac))
wrdata output_unloaded.dat z_vdac
alter @izout[acmag]=0
.endc

.include loop_cases.spice
.end
