* Loop operating point from a transient
.control
set wr_singlescale
set wr_vecnames

* settle from a power-down release
save xdut.vbg xdut.vcm xdut.vdac outp outn
tran 10u 8m 0 50u
let diff = v(outp) - v(outn)
meas tran tran_vbg avg v(xdut.vbg) from=7.5m to=8m
meas tran tran_vcm avg v(xdut.vcm) from=7.5m to=8m
meas tran tran_vdac avg v(xdut.vdac) from=7.5m to=8m
meas tran tran_diff avg diff from=7.5m to=8m

* Solve the AC runs' point by a 6 ms transient with PD low from the start, over twice the longest
* wake-up. A plain DC solve can land on a false point with the references near VDDA, and then falls
* back to a 10 us transient.
alterparam release=0
reset
optran 0 0 0 50u 6m 0
op
let op_vbg = v(xdut.vbg)
let op_vcm = v(xdut.vcm)
let op_vdac = v(xdut.vdac)
let op_outp = v(outp)
let op_outn = v(outn)
echo "op_vbg = $&op_vbg"
echo "op_vcm = $&op_vcm"
echo "op_vdac = $&op_vdac"
echo "op_outp = $&op_outp"
echo "op_outn = $&op_outn"
.endc
