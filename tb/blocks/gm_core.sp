* heila_gm DC gain bench for the drawn cell
.option method=gear reltol=1e-4

* Supply and input common mode
vsupply vdd 0 {vdd}
vcm cm 0 0.6

* Replica gate bias
* The replica's source is forced 0.2 V above its well by an ideal source, so the pair sits
* at V_SW 0.2 V as in the block bench.
vsw rsource cm 0.2
xreplica vgp vgp rsource cm sg13_lv_pmos w=20u l=10u ng=2
ireplica vgp 0 37.5n
cgate vgp vdd 2p

* Tail reference
iamp ibamp 0 100n

* Gain cell with a DC servo on inn
* The servo sets inn so that no current flows into the forced output, so the sweep of the
* output gives the open-loop transfer.
vampinp inpamp cm 0
bservo inn_amp cm v = 0.3*tanh(1e10*i(vampout)/0.3)
vampout outamp 0 0.6
cload outamp 0 1p
xamp vdd 0 inpamp inn_amp outamp ibamp vgp vgp trpamp trnamp heila_gm

.control
op
let itotal = -i(vsupply) * 1e9
echo "supply_na = $&itotal"

* Sweep the forced output about 0.6 V
dc vampout 0.5 0.7 0.005
let gain = -1 / deriv(v(inn_amp))
let gain_db = 20 * log10(abs(gain))
meas dc gain_mid find gain_db at=0.6
echo "dc_gain_db = $&gain_mid"
.endc
.end
