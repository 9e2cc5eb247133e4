* Loop probe runs, unloaded and with the tester load selected
.control
set wr_singlescale
set wr_vecnames
save probe_a probe_b vinj#branch

* unloaded
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 20 0.01 100meg
wrdata loop_unloaded.v.dat v(probe_a) v(probe_b)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 0.01 100meg
let ib = -i(vinj)
wrdata loop_unloaded.i.dat ib

* tester load selected
alterparam select=1
reset
save probe_a probe_b vinj#branch
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 20 0.01 100meg
wrdata loop_atest.v.dat v(probe_a) v(probe_b)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 0.01 100meg
let ib = -i(vinj)
wrdata loop_atest.i.dat ib
.endc
