HEILA output buffer loop gain into the ADC
* The follower loop is opened at the inverting well for ac only: 1 GH closes it at dc, and
* the test signal enters through 1 F, so the loop keeps the filter's operating point.
.param fc=8 vin=0.6 vin_low=0 vin_high=0
vvdd vdd 0 {vdd}
vnf nf 0 {vin_high ? vdd-0.3 : (vin_low ? 0.3 : vin)}
vfc0 fc0 0 0
vfc1 fc1 0 0
vfc2 fc2 0 0
vfc3 fc3 0 {vdd}
xbias vdd 0 fc0 fc1 fc2 fc3 nf ib_gm1 ib_gm2 ib_gm3 ib_dac ib_buf vgp1 vgp2 vgp3 vgpb rdy heila_bias
xbuf vdd 0 nf inn out ib_buf vgpb heila_buf
radc out adc 500
xcadc adc 0 cap_cmim w=36.5u l=36.5u

* the other consumers of the bias
xl1 ib_gm1 ib_gm1 vdd vdd sg13_lv_pmos w=10u l=5u ng=1
xl2 ib_gm2 ib_gm2 vdd vdd sg13_lv_pmos w=10u l=5u ng=1
xl3 ib_gm3 ib_gm3 vdd vdd sg13_lv_pmos w=10u l=5u ng=1
xl4 ib_dac ib_dac vdd vdd sg13_lv_pmos w=10u l=5u ng=1

* loop break
lbreak out inn 1e9
cinject inn drive 1
vdrive drive 0 dc 0 ac 1

.control
op
let ibuf_ua = -i(vvdd)*1e6
echo "idd_ua = $&ibuf_ua"

* bias state and the pair's operating point
* An operating point with rdy low has the gate net held down and is not the buffer in use,
* so it prints no margin and the row reads unmeasured.
let rdy_v = v(rdy) / v(vdd)
let vsw_mv = 1e3 * (v(xbuf.cs) - v(nf))
let follow_mv = 1e3 * (v(out) - v(nf))
echo "rdy_ratio = $&rdy_v"
echo "vsw_mv = $&vsw_mv"
echo "follow_mv = $&follow_mv"
if rdy_v < 0.5
  echo "buffer: the bias is not ready at this operating point"
  quit 1
end

ac dec 50 10 100meg
let loop = -v(out)/v(inn)
let mag = vdb(loop)
let ph = 180*cph(loop)/pi
meas ac a0_db find mag at=10
meas ac f_unity when mag=0 fall=1
meas ac ph_unity find ph at=f_unity
let pm = 180 + ph_unity
echo "pm_deg = $&pm"
let fu_khz = f_unity/1000
echo "unity_khz = $&fu_khz"
echo "loop_gain_db = $&a0_db"
.endc
.end
