HEILA two tones from power-up
.include tb/common/macro.inc
* 100 mV tones at 1 kHz and 100 kHz, one whole period of the low tone from 1 ms to 2 ms
vsrc low 0 dc 0.6 sin(0.6 0.1 1k)
vtone src low sin(0 0.1 100k)
vvdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4 abstol=1e-14 trtol=1

.control
save v(out) v(xdut.rdy) i(vvdd)
tran 0.5u 2m 0 0.5u uic
meas tran rdy_us when v(xdut.rdy)=0.6 rise=1
let rdy_at = rdy_us*1e6
echo "rdy_us = $&rdy_at"
linearize v(out)
wrdata tran_out.dat v(out)
.endc
.end
