jonpzdrv supply rejection testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param code=255
.param release=1
.param ripple=0
.param ripple_freq=1k
.param ripple_delay=8m

* supplies; VDDA carries the AC stimulus, and in the transient a 100 mVpp sine from ripple_delay on
vdda vdda 0 dc {vdd} ac 1 sin({vdd} {ripple} {ripple_freq} {ripple_delay})
vlogic vdd_logic 0 {vdd_logic}

* channel with every loop closed
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest
+ bg_loop bg_loop rb_loop rb_loop tia_loop tia_loop drvp_loop drvp_loop drvn_loop drvn_loop channel_core
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* enabled at 0.1 ms in the transient; the AC points are solved with PD low from the start
xcode c7 c6 c5 c4 c3 c2 c1 c0 code_source vl={vdd_logic} k0={code}
xpd pd logic_source vl={vdd_logic} v0={release} v1=0 t1=0.1m
vtpre tpre 0 0
vtsel1 tsel1 0 0
vtsel0 tsel0 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the rejection from VDDA at codes 00 and FF
* Each point is solved by a 6 ms transient with PD low from the start, as in loop_point.spice, and
* the worst frequency from 10 Hz to 100 kHz is picked in each sweep.
* The running worst is kept in shell variables, because each analysis starts a new plot of vectors.
set worst_db = 1e3
set f_ripple = 0
set code_ripple = 0
foreach code 0 255
  alterparam release=0
  alterparam code=$code
  reset
  optran 0 0 0 50u 6m 0
  save xdut.vbg xdut.vcm xdut.vdac outp outn
  op
  let op_vbg = v(xdut.vbg)
  let op_vcm = v(xdut.vcm)
  let op_vdac = v(xdut.vdac)
  let op_outp = v(outp)
  let op_outn = v(outn)
  echo "op{$code}_vbg = $&op_vbg"
  echo "op{$code}_vcm = $&op_vcm"
  echo "op{$code}_vdac = $&op_vdac"
  echo "op{$code}_outp = $&op_outp"
  echo "op{$code}_outn = $&op_outn"
  ac dec 10 10 1meg
  let diff = v(outp) - v(outn)
  wrdata psrr_{$code}.dat diff v(xdut.vbg) v(xdut.vcm) v(xdut.vdac)
  let freq = real(frequency)
  let gain_db = db(diff)
  let k = 0
  while k < length(freq)
    if freq[k] > 9.99
      if freq[k] < 100.01e3
        if -gain_db[k] < $worst_db
          let worst = -gain_db[k]
          let f_worst = freq[k]
          set worst_db = "$&worst"
          set f_ripple = "$&f_worst"
          set code_ripple = $code
        end
      end
    end
    let k = k + 1
  end
end
echo "f_ripple = $f_ripple"
echo "code_ripple = $code_ripple"

* Output noise at code FF, where VBG's noise reaches the output with the most gain
* Without KLU, which breaks .noise. The kit gives fully-on nfet_g5v0d10v5 switches a negative thermal
* noise, so the total can read a little low.
alterparam release=0
alterparam code=255
reset
optran 0 0 0 50u 6m 0
noise v(outp,outn) vdda dec 10 0.1 100k 1
* The integrated noise is the plot that the analysis leaves current
let noise_rms = onoise_total
echo "noise_rms = $&noise_rms"

* Confirm the worst sweep with 100 mVpp at its frequency and code, from a power-down release
* The first 8 ms settle the channel from the enable edge at 0.1 ms and give the point that the
* sweeps' solves must match. The ripple starts at 8 ms; whole periods are skipped for at least
* 0.5 ms, and two are read at 50 steps a period. The tolerance is tightened to 1e-4, because the
* default 1e-3 of a 2.5 V output allows errors near the ripple being measured; 1e-5 reads the same
* rejection.
let period = 1 / $f_ripple
let t_start = 8e-3 + period * ceil(0.5e-3 / period)
let t_stop = t_start + 2 * period
let t_step = period / 50
echo "ripple_start = $&t_start"
echo "ripple_stop = $&t_stop"
set ripple_start = $&t_start
set ripple_stop = $&t_stop
alterparam release=1
alterparam code = $code_ripple
alterparam ripple = 0.05
alterparam ripple_freq = $f_ripple
reset
option reltol=1e-4
save vdda outp outn xdut.vbg xdut.vcm xdut.vdac xdut.hold xdut.hold_clamp
tran $&t_step $&t_stop 0 $&t_step
let diff = v(outp) - v(outn)
meas tran tran_vbg avg v(xdut.vbg) from=7.5m to=8m
meas tran tran_vcm avg v(xdut.vcm) from=7.5m to=8m
meas tran tran_vdac avg v(xdut.vdac) from=7.5m to=8m
meas tran tran_diff avg diff from=7.5m to=8m
meas tran hold_max max v(xdut.hold) from=8m to=$ripple_stop
meas tran clamp_max max v(xdut.hold_clamp) from=8m to=$ripple_stop
meas tran vdda_min min v(vdda) from=8m to=$ripple_stop
wrdata ripple.dat v(vdda) diff v(xdut.vbg)
.endc
.end
