HEILA power-up to the operating point
.include tb/common/macro.inc
vsrc src 0 dc {vin} ac 1
vvdd vdd 0 pwl(0 0 10u {vdd})
.param vin=0.6
.options method=gear reltol=1e-4 abstol=1e-14 trtol=1

.control
tran 0.5u 300u 0 1u uic
wrnodev powerup.ic
.endc
.end
