HEILA end-point gain and junction bias over the input range
.include tb/common/macro.inc
vsrc src 0 dc 0.6
vvdd vdd 0 {vdd}
.dc vsrc 0.3 {vdd-0.3} 0.01

.control
save v(vdd) v(in) v(out) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs) v(xdut.xbias.replica_source) i(vvdd)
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

* source-well forward bias of every bulk-driven device, the replicas included
let vsw_gm1_in = vecmax((v(xdut.xgm1.source) - v(xdut.inw)))*1e3
echo "vsw_gm1_in_mv = $&vsw_gm1_in"
let vsw_gm1_nf = vecmax((v(xdut.xgm1.source) - v(xdut.nf)))*1e3
echo "vsw_gm1_nf_mv = $&vsw_gm1_nf"
let vsw_gm2_n1 = vecmax((v(xdut.xgm2.source) - v(xdut.n1)))*1e3
echo "vsw_gm2_n1_mv = $&vsw_gm2_n1"
let vsw_gm2_nf = vecmax((v(xdut.xgm2.source) - v(xdut.nf)))*1e3
echo "vsw_gm2_nf_mv = $&vsw_gm2_nf"
let vsw_gm3_nf = vecmax((v(xdut.xgm3.source) - v(xdut.nf)))*1e3
echo "vsw_gm3_nf_mv = $&vsw_gm3_nf"
let vsw_gm3_n1 = vecmax((v(xdut.xgm3.source) - v(xdut.n1)))*1e3
echo "vsw_gm3_n1_mv = $&vsw_gm3_n1"
let vsw_buf_nf = vecmax((v(xdut.xbuf.cs) - v(xdut.nf)))*1e3
echo "vsw_buf_nf_mv = $&vsw_buf_nf"
let vsw_buf_out = vecmax((v(xdut.xbuf.cs) - v(out)))*1e3
echo "vsw_buf_out_mv = $&vsw_buf_out"
let vsw_replicas = vecmax((v(xdut.xbias.replica_source) - v(xdut.nf)))*1e3
echo "vsw_replicas_mv = $&vsw_replicas"
compose vsw_all values $&vsw_gm1_in $&vsw_gm1_nf $&vsw_gm2_n1 $&vsw_gm2_nf $&vsw_gm3_nf $&vsw_gm3_n1 $&vsw_buf_nf $&vsw_buf_out $&vsw_replicas
let worst = vecmax(vsw_all)
echo "vsb_max_mv = $&worst"
.endc
.end
