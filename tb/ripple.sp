HEILA average under 1 MHz inductor ripple
.include tb/common/macro.inc
* 400 mVpp triangle at 1 MHz on 0.6 V from 600 us, once the output has settled from power-up
vsrc low 0 dc 0.6
vripple src low pwl(0 0 600u 0 600.25u 0.2 600.75u -0.2 601u 0) r=600u
vvdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4 abstol=1e-14 trtol=1

.control
save v(out) v(in) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs) v(xdut.xbias.replica_source)
* The ripple's corners are breakpoints that the steps land on, so a 1 us largest step follows the triangle
tran 0.1u 800u 0 1u uic
meas tran quiet avg v(out) from=500u to=600u
meas tran loud avg v(out) from=700u to=800u
let shift_mv = abs(loud - quiet)*1e3
echo "shift_mv = $&shift_mv"

* under the ripple
let rippled = time ge 600u
* source-well forward bias of every bulk-driven device, the replicas included
let vsw_gm1_in = vecmax((v(xdut.xgm1.source) - v(xdut.inw))*rippled)*1e3
echo "vsw_gm1_in_mv = $&vsw_gm1_in"
let vsw_gm1_nf = vecmax((v(xdut.xgm1.source) - v(xdut.nf))*rippled)*1e3
echo "vsw_gm1_nf_mv = $&vsw_gm1_nf"
let vsw_gm2_n1 = vecmax((v(xdut.xgm2.source) - v(xdut.n1))*rippled)*1e3
echo "vsw_gm2_n1_mv = $&vsw_gm2_n1"
let vsw_gm2_nf = vecmax((v(xdut.xgm2.source) - v(xdut.nf))*rippled)*1e3
echo "vsw_gm2_nf_mv = $&vsw_gm2_nf"
let vsw_gm3_nf = vecmax((v(xdut.xgm3.source) - v(xdut.nf))*rippled)*1e3
echo "vsw_gm3_nf_mv = $&vsw_gm3_nf"
let vsw_gm3_n1 = vecmax((v(xdut.xgm3.source) - v(xdut.n1))*rippled)*1e3
echo "vsw_gm3_n1_mv = $&vsw_gm3_n1"
let vsw_buf_nf = vecmax((v(xdut.xbuf.cs) - v(xdut.nf))*rippled)*1e3
echo "vsw_buf_nf_mv = $&vsw_buf_nf"
let vsw_buf_out = vecmax((v(xdut.xbuf.cs) - v(out))*rippled)*1e3
echo "vsw_buf_out_mv = $&vsw_buf_out"
let vsw_replicas = vecmax((v(xdut.xbias.replica_source) - v(xdut.nf))*rippled)*1e3
echo "vsw_replicas_mv = $&vsw_replicas"
compose vsw_all values $&vsw_gm1_in $&vsw_gm1_nf $&vsw_gm2_n1 $&vsw_gm2_nf $&vsw_gm3_nf $&vsw_gm3_n1 $&vsw_buf_nf $&vsw_buf_out $&vsw_replicas
let worst = vecmax(vsw_all)
echo "vsb_max_mv = $&worst"
.endc
.end
