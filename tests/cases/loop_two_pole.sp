two-pole loop with a finite load at the break, for the loop-gain reader
* forward path: fb -> gm into r1 || c1 -> unity buffer -> r2 with c2 at node a
gm1 0 n1 fb 0 1m
r1 n1 0 100k
c1 n1 0 1.59n
e2 n2 0 n1 0 1
r2 n2 a 1k
c2 a 0 15.9n
* load side of the break: a resistor and an inverting unity stage back to fb
rl b 0 10k
einv fb 0 b 0 -1
vinj b a dc 0 ac 1
iinj 0 a dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 10meg
wrdata loop_test.v.dat v(a) v(b)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 10meg
let ib = -i(vinj)
wrdata loop_test.i.dat ib
.endc
.end
