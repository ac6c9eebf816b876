HEILA end-point gain and junction bias over the input range
.include tb/common/macro.inc
vsrc src 0 dc 0.6
vvdd vdd 0 {vdd}
.dc vsrc 0.3 {vdd-0.3} 0.01

.control
save v(vdd) v(in) v(out) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs) i(vvdd)
op
let idd_ua = -i(vvdd)*1e6
echo "idd_ua = $&idd_ua"
run
let last = length(v(in)) - 1
let gain = (v(out)[last] - v(out)[0]) / (v(in)[last] - v(in)[0])
echo "gain = $&gain"
let off_low = (v(out)[0] - v(in)[0])*1e3
let off_high = (v(out)[last] - v(in)[last])*1e3
echo "offset_low_mv = $&off_low"
echo "offset_high_mv = $&off_high"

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
