HEILA junction bias under full-range input steps
.include tb/common/macro.inc
.param vtop={vdd-0.3}
* top of the range down to 0.3 V in 1 us and back, as a load step would
vsrc src 0 pwl(0 {vtop} 10u {vtop} 11u 0.3 200u 0.3 201u {vtop} 400u {vtop})
vvdd vdd 0 {vdd}
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1

.control
save v(out) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs)
tran 0.1u 400u 0 0.2u

* source-well forward bias of every bulk-driven pair
let j1 = vecmax(v(xdut.xgm1.source) - v(xdut.inw))
let j2 = vecmax(v(xdut.xgm1.source) - v(xdut.nf))
let j3 = vecmax(v(xdut.xgm2.source) - v(xdut.n1))
let j4 = vecmax(v(xdut.xgm2.source) - v(xdut.nf))
let j5 = vecmax(v(xdut.xgm3.source) - v(xdut.nf))
let j6 = vecmax(v(xdut.xgm3.source) - v(xdut.n1))
let j7 = vecmax(v(xdut.xbuf.cs) - v(xdut.nf))
let j8 = vecmax(v(xdut.xbuf.cs) - v(out))
compose jall values $&j1 $&j2 $&j3 $&j4 $&j5 $&j6 $&j7 $&j8
let worst = vecmax(jall)*1e3
echo "vsb_max_mv = $&worst"
.endc
.end
