HEILA average under 1 MHz inductor ripple
.include tb/common/macro.inc
* 400 mVpp triangle at 1 MHz on 0.6 V from 250 us, after power-up, starting at its mean
vsrc low 0 dc 0.6
vripple src low pwl(0 0 250u 0 250.25u 0.2 250.75u -0.2 251u 0) r=250u
vvdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1

.control
save v(out) v(in)
tran 20n 350u 0 20n uic
meas tran quiet avg v(out) from=200u to=250u
meas tran loud avg v(out) from=300u to=350u
let shift_mv = abs(loud - quiet)*1e3
echo "shift_mv = $&shift_mv"
.endc
.end
