HEILA power-up
.include tb/common/macro.inc
.param tramp=1u vin_high=0
vsrc src 0 dc {vin_high ? vdd-0.3 : 0.3}
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vramp ramp 0 {tramp}
.options method=gear reltol=1e-5 abstol=1e-14 trtol=1
* Stop 0.6 ms after the ramp, which still shows a settling time beyond the 500 us row
.tran 0.5u {tramp+0.6m} 0 1u uic

.control
save v(out) v(ramp) v(xdut.xbias.replica_source) v(xdut.inw) v(xdut.nf) v(xdut.n1) v(xdut.xgm1.source) v(xdut.xgm2.source) v(xdut.xgm3.source) v(xdut.xbuf.cs) v(xdut.rdy)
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
let j9 = v(xdut.xbias.replica_source) - v(xdut.nf)
set wr_singlescale
wrdata startup.dat v(out) j1 j2 j3 j4 j5 j6 j7 j8 j9

* largest forward bias of each junction
let vsw_gm1_inw_mv = 1e3 * vecmax(j1)
let vsw_gm1_nf_mv = 1e3 * vecmax(j2)
let vsw_gm2_n1_mv = 1e3 * vecmax(j3)
let vsw_gm2_nf_mv = 1e3 * vecmax(j4)
let vsw_gm3_nf_mv = 1e3 * vecmax(j5)
let vsw_gm3_n1_mv = 1e3 * vecmax(j6)
let vsw_buf_nf_mv = 1e3 * vecmax(j7)
let vsw_buf_out_mv = 1e3 * vecmax(j8)
let vsw_replicas_mv = 1e3 * vecmax(j9)
echo "vsw_gm1_inw_mv = $&vsw_gm1_inw_mv"
echo "vsw_gm1_nf_mv = $&vsw_gm1_nf_mv"
echo "vsw_gm2_n1_mv = $&vsw_gm2_n1_mv"
echo "vsw_gm2_nf_mv = $&vsw_gm2_nf_mv"
echo "vsw_gm3_nf_mv = $&vsw_gm3_nf_mv"
echo "vsw_gm3_n1_mv = $&vsw_gm3_n1_mv"
echo "vsw_buf_nf_mv = $&vsw_buf_nf_mv"
echo "vsw_buf_out_mv = $&vsw_buf_out_mv"
echo "vsw_replicas_mv = $&vsw_replicas_mv"
wrdata startup_ramp.dat v(ramp)
.endc
.end
