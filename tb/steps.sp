HEILA junction bias under full-range input steps
.include tb/common/macro.inc
.param vtop={vdd-0.3}
* power-up at the top of the range, then down to 0.3 V in 1 us and back, as a load step would
vsrc src 0 pwl(0 {vtop} 300u {vtop} 301u 0.3 800u 0.3 801u {vtop} 1300u {vtop})
vvdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4 abstol=1e-14 trtol=1

.control
save v(out) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs) v(xdut.xbias.replica_source)
tran 0.2u 1300u 0 0.5u uic

* after power-up
let settled = time ge 250u
* source-well forward bias of every bulk-driven device, the replicas included
let vsw_gm1_in = vecmax((v(xdut.xgm1.source) - v(xdut.inw))*settled)*1e3
echo "vsw_gm1_in_mv = $&vsw_gm1_in"
let vsw_gm1_nf = vecmax((v(xdut.xgm1.source) - v(xdut.nf))*settled)*1e3
echo "vsw_gm1_nf_mv = $&vsw_gm1_nf"
let vsw_gm2_n1 = vecmax((v(xdut.xgm2.source) - v(xdut.n1))*settled)*1e3
echo "vsw_gm2_n1_mv = $&vsw_gm2_n1"
let vsw_gm2_nf = vecmax((v(xdut.xgm2.source) - v(xdut.nf))*settled)*1e3
echo "vsw_gm2_nf_mv = $&vsw_gm2_nf"
let vsw_gm3_nf = vecmax((v(xdut.xgm3.source) - v(xdut.nf))*settled)*1e3
echo "vsw_gm3_nf_mv = $&vsw_gm3_nf"
let vsw_gm3_n1 = vecmax((v(xdut.xgm3.source) - v(xdut.n1))*settled)*1e3
echo "vsw_gm3_n1_mv = $&vsw_gm3_n1"
let vsw_buf_nf = vecmax((v(xdut.xbuf.cs) - v(xdut.nf))*settled)*1e3
echo "vsw_buf_nf_mv = $&vsw_buf_nf"
let vsw_buf_out = vecmax((v(xdut.xbuf.cs) - v(out))*settled)*1e3
echo "vsw_buf_out_mv = $&vsw_buf_out"
let vsw_replicas = vecmax((v(xdut.xbias.replica_source) - v(xdut.nf))*settled)*1e3
echo "vsw_replicas_mv = $&vsw_replicas"
compose vsw_all values $&vsw_gm1_in $&vsw_gm1_nf $&vsw_gm2_n1 $&vsw_gm2_nf $&vsw_gm3_nf $&vsw_gm3_n1 $&vsw_buf_nf $&vsw_buf_out $&vsw_replicas
let worst = vecmax(vsw_all)
echo "vsb_max_mv = $&worst"
wrdata steps.dat v(out)
.endc
.end
