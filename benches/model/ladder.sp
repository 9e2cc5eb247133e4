jonpzdrv model ladder weights

* references at their levels from the references run
vvcm vcm 0 {vcm_level}
vvrefl vrefl 0 {vrefl_level}

* Hold IOUT at VCM and read the current into the ladder. VDAC sits at VCM for the code sweep, so
* Rf carries nothing until vrf lifts VDAC by 0.5 V for the last step.
viout iout 0 {vcm_level}
vdac_base dac_base 0 {vcm_level}
vrf vdac dac_base 0

* ladder
xdut vrefl vcm iout vdac b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 ladder

* Decode bit k of the swept code into complementary gate levels at VDDA through 1 kohm. The half
* code offset keeps floor() clear of the sweep's rounding.
.subckt gate_pair code b bn params: k=0
bon on 0 v={vdd} * (floor((v(code) + 0.5) / {pow(2, k)}) - 2 * floor((v(code) + 0.5) / {pow(2, k + 1)}))
boff off 0 v={vdd} - v(on)
ron on b 1k
roff off bn 1k
.ends gate_pair

* code
vcode code 0 0
xg7 code b7 bn7 gate_pair k=7
xg6 code b6 bn6 gate_pair k=6
xg5 code b5 bn5 gate_pair k=5
xg4 code b4 bn4 gate_pair k=4
xg3 code b3 bn3 gate_pair k=3
xg2 code b2 bn2 gate_pair k=2
xg1 code b1 bn1 gate_pair k=1
xg0 code b0 bn0 gate_pair k=0

* Tighten the tolerances, because the default reltol of 1e-3 accepts errors of up to 2 nA
* (0.25 LSB) in the 2 uA ladder current.
.options reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save i(viout) i(vrf)
dc vcode 0 255 1
let iout = -i(viout)
set wr_singlescale
set wr_vecnames
wrdata ladder.dat iout
alter vcode dc=0
alter vrf dc=0.5
op
let rf_current = i(vrf)
print rf_current
.endc
.end
