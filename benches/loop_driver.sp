jonpzdrv bridge driver loop testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param release=1

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with both driver loops opened; a probe that is not in use passes 0 V and 0 A
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest
+ bg_loop bg_loop rb_loop rb_loop tia_loop tia_loop pa pb na nb channel_core
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* Tian probes
vinjp pb pa dc 0 ac 0
iinjp 0 pa dc 0 ac 0
vinjn nb na dc 0 ac 0
iinjn 0 na dc 0 ac 0

* enabled at 0.1 ms at mid-code
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0=0x80
xpd pd logic_source vl={vdd_logic} v0={release} v1=0 t1=0.1m
vtpre tpre 0 0
vtsel1 tsel1 0 0
vtsel0 tsel0 0 0

.control
set num_threads=1
.endc
.include loop_point.spice
.control
* saturation margin of tails and loads, |VDS| - |VDSAT|
let sat_tail_p = abs(@m.xdut.xdrvp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xdrvp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_tail_p_v = $&sat_tail_p"
let sat_tail_n = abs(@m.xdut.xdrvn.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xdrvn.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_tail_n_v = $&sat_tail_n"
let sat_load_p = abs(@m.xdut.xdrvp.xml2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdrvp.xml2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_load_p_v = $&sat_load_p"
let sat_load_n = abs(@m.xdut.xdrvn.xml2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdrvn.xml2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_load_n_v = $&sat_load_n"
let sat_min = sat_tail_p
if sat_tail_n < sat_min
  let sat_min = sat_tail_n
end
if sat_load_p < sat_min
  let sat_min = sat_load_p
end
if sat_load_n < sat_min
  let sat_min = sat_load_n
end
echo "sat_min_v = $&sat_min"
save pa pb na nb vinjp#branch vinjn#branch

* drv P alone
alter @vinjp[acmag]=1
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
ac dec 20 0.01 100meg
wrdata loop_drvp.v.dat v(pa) v(pb)
alter @vinjp[acmag]=0
alter @iinjp[acmag]=1
ac dec 20 0.01 100meg
let ib = -i(vinjp)
wrdata loop_drvp.i.dat ib

* drv N alone
alter @vinjn[acmag]=1
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
ac dec 20 0.01 100meg
wrdata loop_drvn.v.dat v(na) v(nb)
alter @vinjn[acmag]=0
alter @iinjn[acmag]=1
ac dec 20 0.01 100meg
let ib = -i(vinjn)
wrdata loop_drvn.i.dat ib

* Common mode: both probes inject together, read on the drv P side
alter @vinjp[acmag]=1
alter @vinjn[acmag]=1
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
ac dec 20 0.01 100meg
wrdata loop_common.v.dat v(pa) v(pb)
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=1
alter @iinjn[acmag]=1
ac dec 20 0.01 100meg
let ib = -i(vinjp)
wrdata loop_common.i.dat ib
.endc
.end
