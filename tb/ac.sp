HEILA ac response
.include tb/common/macro.inc
vsrc src 0 dc 0.6 ac 1
vvdd vdd 0 {vdd}

.control
save v(out) v(in) v(xdut.vgp1) v(xdut.vgp1p) v(xdut.vgp1n) v(xdut.nf) i(vvdd)
op
let idd_ua = -i(vvdd)*1e6
echo "idd_ua = $&idd_ua"

* DC drop of gm1's gates below vgp1, from their tunnelling current
let drop_p = (v(xdut.vgp1) - v(xdut.vgp1p)) * 1e3
let drop_n = (v(xdut.vgp1) - v(xdut.vgp1n)) * 1e3
let drop_difference = abs(drop_p - drop_n) * 1e3
echo "gate_drop_inw_side_mv = $&drop_p"
echo "gate_drop_nf_side_mv = $&drop_n"
echo "gate_drop_difference_uv = $&drop_difference"

* response at mid codes
ac dec 40 10 10meg
meas ac g_dc find vdb(out) at=10
meas ac g_1m find vdb(out) at=1e6
meas ac g_5k find vdb(out) at=5e3
let g_3db = g_dc - 3.0103
meas ac f_3db when vdb(out)=$&g_3db fall=1
let atten = g_dc - g_1m
echo "atten_1mhz_db = $&atten"
let shape = g_5k - g_dc
echo "gain_5k_db = $&shape"
let f3 = f_3db/1000
echo "f3db_khz = $&f3"

* stopband floor, largest gain from 200 kHz to 10 MHz
meas ac g_stop max vdb(out) from=200e3 to=10e6
let stop = g_stop - g_dc
echo "stopband_db = $&stop"

* gate-net coupling at 1 MHz, R5
meas ac vgp1_1m find vdb(xdut.vgp1) at=1e6
meas ac nf_1m find vdb(xdut.nf) at=1e6
meas ac gate_p_1m find vdb(xdut.vgp1p) at=1e6
meas ac gate_n_1m find vdb(xdut.vgp1n) at=1e6
echo "vgp1_coupling_db = $&vgp1_1m"
echo "gate_inw_side_coupling_db = $&gate_p_1m"
echo "gate_nf_side_coupling_db = $&gate_n_1m"
echo "nf_1mhz_db = $&nf_1m"
wrdata ac_response.dat vdb(out)
.endc
.end
