HEILA junction bias under full-range input steps
.include tb/common/macro.inc
.param vtop={vdd-0.3}
* power-up at the top of the range, then down to 0.3 V in 1 us and back, as a load step would
vsrc src 0 pwl(0 {vtop} 300u {vtop} 301u 0.3 800u 0.3 801u {vtop} 1300u {vtop})
vvdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1

.control
save v(out) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs)
tran 0.2u 1300u 0 0.5u uic

* source-well forward bias of every bulk-driven pair, after power-up
let settled = time ge 250u
let j1 = vecmax((v(xdut.xgm1.source) - v(xdut.inw))*settled)
let j2 = vecmax((v(xdut.xgm1.source) - v(xdut.nf))*settled)
let j3 = vecmax((v(xdut.xgm2.source) - v(xdut.n1))*settled)
let j4 = vecmax((v(xdut.xgm2.source) - v(xdut.nf))*settled)
let j5 = vecmax((v(xdut.xgm3.source) - v(xdut.nf))*settled)
let j6 = vecmax((v(xdut.xgm3.source) - v(xdut.n1))*settled)
let j7 = vecmax((v(xdut.xbuf.cs) - v(xdut.nf))*settled)
let j8 = vecmax((v(xdut.xbuf.cs) - v(out))*settled)
compose jall values $&j1 $&j2 $&j3 $&j4 $&j5 $&j6 $&j7 $&j8
let worst = vecmax(jall)*1e3
echo "vsb_max_mv = $&worst"
wrdata steps.dat v(out)
.endc
.end
