HEILA power-up
.include tb/common/macro.inc
.param tramp=1u vin_high=0
vsrc src 0 dc {vin_high ? vdd-0.3 : 0.3}
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vramp ramp 0 {tramp}
.options method=gear reltol=1e-5 abstol=1e-15 trtol=1
.tran 0.5u {tramp+1.5m} 0 1u uic

.control
save v(out) v(ramp) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs) v(xdut.rdy)
run
meas tran rdy_at when v(xdut.rdy)=0.6 rise=1
let rdy_us = (rdy_at - v(ramp)[0])*1e6
echo "rdy_us = $&rdy_us"

* source-well forward bias of every bulk-driven pair
let j1 = v(xdut.xgm1.source) - v(xdut.inw)
let j2 = v(xdut.xgm1.source) - v(xdut.nf)
let j3 = v(xdut.xgm2.source) - v(xdut.n1)
let j4 = v(xdut.xgm2.source) - v(xdut.nf)
let j5 = v(xdut.xgm3.source) - v(xdut.nf)
let j6 = v(xdut.xgm3.source) - v(xdut.n1)
let j7 = v(xdut.xbuf.cs) - v(xdut.nf)
let j8 = v(xdut.xbuf.cs) - v(out)
set wr_singlescale
wrdata startup.dat v(out) j1 j2 j3 j4 j5 j6 j7 j8
wrdata startup_ramp.dat v(ramp)
.endc
.end
