jonpzdrv transfer testbench
.include ../cells/channel.spice
.include stimulus.spice
.param cload=10n
.param t0=8m
.param edge=10n

* Give each code 1.2 ms. The bridge's small-step settling into 10 nF has a time constant near
* 0.28 ms, and at 0.6 ms a code every code after 00 was read 1.3 mV short (0.15 LSB of false INL).
* Most time points sit next to the code edges, so the longer step costs little.
.param dt=1.2m

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* channel with the piezo
xdut vdda 0 vdd_logic c7 c6 c5 c4 c3 c2 c1 c0 pd tpre tsel1 tsel0 outp outn atest channel
xpiezo outp outn piezo c={cload}
catest atest 0 100p

* Count the code up from 00 to FF, one code every dt after t0. Bit k is a square wave of period
* 2^(k+1) dt, so all 256 codes pass in one run with 10 ns edges.
vb0 s0 0 pulse(0 {vdd_logic} {t0+1*dt} {edge} {edge} {1*dt-edge} {2*dt})
r0 s0 c0 1k
vb1 s1 0 pulse(0 {vdd_logic} {t0+2*dt} {edge} {edge} {2*dt-edge} {4*dt})
r1 s1 c1 1k
vb2 s2 0 pulse(0 {vdd_logic} {t0+4*dt} {edge} {edge} {4*dt-edge} {8*dt})
r2 s2 c2 1k
vb3 s3 0 pulse(0 {vdd_logic} {t0+8*dt} {edge} {edge} {8*dt-edge} {16*dt})
r3 s3 c3 1k
vb4 s4 0 pulse(0 {vdd_logic} {t0+16*dt} {edge} {edge} {16*dt-edge} {32*dt})
r4 s4 c4 1k
vb5 s5 0 pulse(0 {vdd_logic} {t0+32*dt} {edge} {edge} {32*dt-edge} {64*dt})
r5 s5 c5 1k
vb6 s6 0 pulse(0 {vdd_logic} {t0+64*dt} {edge} {edge} {64*dt-edge} {128*dt})
r6 s6 c6 1k
vb7 s7 0 pulse(0 {vdd_logic} {t0+128*dt} {edge} {edge} {128*dt-edge} {256*dt})
r7 s7 c7 1k

* enabled at 0.2 ms, test mux off
xpd pd logic_source vl={vdd_logic} v0=1 v1=0 t1=0.2m
xtpre tpre logic_source vl={vdd_logic}
xtsel1 tsel1 logic_source vl={vdd_logic}
xtsel0 tsel0 logic_source vl={vdd_logic}

* Cap the time step at 50 us. Most points fall within 100 ns of the code edges, so a 20 us cap only
* added points to the settled tail. A 100 us cap left a false 0.4 LSB step at one code of one
* mismatch sample at the fast corner. KLU solves the channel about a fifth faster than Sparse.
.tran 2u {t0+256*dt} 0 50u
.options klu

.control
set num_threads=1
save outp outn s0 s1 vdd_logic
run
meas tran logic_level find v(vdd_logic) at=1m
let logic_edge = 0.5 * logic_level
meas tran t_code1 when v(s0)=$&logic_edge rise=1
meas tran t_code2 when v(s1)=$&logic_edge rise=1
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat diff
.endc
.end
