* Loop probe runs, unloaded and with the tester load selected
.control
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
optran 0 0 0 50u 6m 0
save xdut.vbg xdut.vcm xdut.vdac outp outn
op
let atest_vbg = v(xdut.vbg)
let atest_vcm = v(xdut.vcm)
let atest_vdac = v(xdut.vdac)
let atest_outp = v(outp)
let atest_outn = v(outn)
echo "atest_op_vbg = $&atest_vbg"
echo "atest_op_vcm = $&atest_vcm"
echo "atest_op_vdac = $&atest_vdac"
echo "atest_op_outp = $&atest_outp"
echo "atest_op_outn = $&atest_outn"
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
