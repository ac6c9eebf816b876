* heila_bias block bench
.param fc=8 vnf=0.6 tramp=1u
.options method=gear reltol=1e-4

* supplies, the block's own and one for the consumers
vblk vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vload vddl 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vnf nf 0 {vnf}
vramp ramp 0 {tramp}

* code pins from the supply
vfc0 fc0 0 {vdd*(floor(fc)-2*floor(fc/2))}
vfc1 fc1 0 {vdd*(floor(fc/2)-2*floor(fc/4))}
vfc2 fc2 0 {vdd*(floor(fc/4)-2*floor(fc/8))}
vfc3 fc3 0 {vdd*(floor(fc/8)-2*floor(fc/16))}

xbias vdd 0 fc0 fc1 fc2 fc3 nf ib_gm1 ib_gm2 ib_gm3 ib_dac ib_buf vgp1 vgp2 vgp3 vgpb rdy
+ heila_bias

* Terminate each ib pin with its consumer's diode, each behind its own ammeter.
vmgm1 vddl lgm1 0
xlgm1 ib_gm1 ib_gm1 lgm1 lgm1 sg13_lv_pmos w=16u l=5u ng=4
vmgm2 vddl lgm2 0
xlgm2 ib_gm2 ib_gm2 lgm2 lgm2 sg13_lv_pmos w=16u l=5u ng=4
vmgm3 vddl lgm3 0
xlgm3 ib_gm3 ib_gm3 lgm3 lgm3 sg13_lv_pmos w=16u l=5u ng=4
vmdac vddl ldac 0
xldac ib_dac ib_dac ldac ldac sg13_lv_pmos w=4u l=5u ng=1
vmbuf vddl lbuf 0
xlbuf ib_buf ib_buf lbuf lbuf sg13_lv_pmos w=10u l=5u ng=1

* rdy drives the filter's precharge inverter
xrdyp rdyb rdy vddl vddl sg13_lv_pmos w=0.5u l=0.15u ng=1
xrdyn rdyb rdy 0 0 sg13_lv_nmos w=0.3u l=0.15u ng=1

* Copy the core's reference device at a thousandth of its current to read the
* weak-inversion limit of gm/ID, which sets the core's inversion coefficient.
xprobe probe probe vddl vddl sg13_lv_pmos w=60u l=1u ng=12
iprobe probe 0 0.6n

.control
* Keep every figure that outlives one analysis in vectors made before the first one.
let keep = vector(8)
let core_at = vector(16)
let gm1_at = vector(16)
let levels = vector(3)
let level = 0
let code = 0
let case = 0

op
let keep[0] = v(vdd)
let keep[1] = v(ramp)
let id_ref = abs(@n.xbias.xcore_ref.nsg13_lv_pmos[ids])
* The diode device runs at eight times the density of its partner, so it sets the
* core's inversion coefficient, read from gm/ID against the weak-inversion limit.
let gmid_core = @n.xbias.xcore_ref.nsg13_lv_pmos[gm] / id_ref
let gmid_weak_limit = @n.xprobe.nsg13_lv_pmos[gm] / abs(@n.xprobe.nsg13_lv_pmos[ids])
let ic_core = ((2 * gmid_weak_limit / gmid_core - 1)^2 - 1) / 4
let core_ua = id_ref * 1e6
let supply_ua = -i(vblk) * 1e6
let supply_with_pins_ua = supply_ua + (i(vmgm1) + i(vmgm2) + i(vmgm3) + i(vmdac) + i(vmbuf)) * 1e6
echo "core_ua = $&core_ua"
echo "gmid_core = $&gmid_core"
echo "gmid_weak_limit = $&gmid_weak_limit"
echo "ic_core = $&ic_core"
echo "supply_ua = $&supply_ua"
echo "supply_with_pins_ua = $&supply_with_pins_ua"

* Print the sinks and gate biases at three levels of nf.
let levels[0] = 0.6
let levels[1] = 0.3
let levels[2] = keep[0] - 0.3
while level < 3
  let vlevel = levels[level]
  alterparam vnf = $&vlevel
  reset
  op
  set tag = ""
  if level eq 1
    set tag = "_nf03"
  end
  if level eq 2
    set tag = "_nfhigh"
  end
  let ib_gm1_na = i(vmgm1) * 1e9
  let ib_gm2_na = i(vmgm2) * 1e9
  let ib_gm3_na = i(vmgm3) * 1e9
  let ib_dac_na = i(vmdac) * 1e9
  let ib_buf_na = i(vmbuf) * 1e9
  let gm3_ratio_error_pct = (ib_gm3_na / ib_gm1_na * 12 / 5 - 1) * 100
  let vsw0_mv = (v(xbias.replica_source) - v(nf)) * 1000
  let vgp1_v = v(vgp1)
  let vgp2_v = v(vgp2)
  let vgp3_v = v(vgp3)
  let vgpb_v = v(vgpb)
  let source_vsd_mv = (v(vdd) - v(xbias.replica_source)) * 1000
  let replica1_na = abs(@n.xbias.xreplica1.nsg13_lv_pmos[ids]) * 1e9
  let replica3_na = abs(@n.xbias.xreplica3.nsg13_lv_pmos[ids]) * 1e9
  let replicab_na = abs(@n.xbias.xreplicab.nsg13_lv_pmos[ids]) * 1e9
  let follower_na = abs(@n.xbias.xlevel_follower.nsg13_lv_pmos[ids]) * 1e9
  echo "ib_gm1_na$tag = $&ib_gm1_na"
  echo "ib_gm2_na$tag = $&ib_gm2_na"
  echo "ib_gm3_na$tag = $&ib_gm3_na"
  echo "ib_dac_na$tag = $&ib_dac_na"
  echo "ib_buf_na$tag = $&ib_buf_na"
  echo "gm3_ratio_error_pct$tag = $&gm3_ratio_error_pct"
  echo "vsw0_mv$tag = $&vsw0_mv"
  echo "vgp1$tag = $&vgp1_v"
  echo "vgp2$tag = $&vgp2_v"
  echo "vgp3$tag = $&vgp3_v"
  echo "vgpb$tag = $&vgpb_v"
  echo "source_vsd_mv$tag = $&source_vsd_mv"
  echo "replica1_na$tag = $&replica1_na"
  echo "replica3_na$tag = $&replica3_na"
  echo "replicab_na$tag = $&replicab_na"
  let nf_current_pa = i(vnf) * 1e12
  echo "follower_na$tag = $&follower_na"
  echo "nf_current_pa$tag = $&nf_current_pa"
  let level = level + 1
end
alterparam vnf = 0.6

* Step the cutoff code through all sixteen values.
while code < 16
  alterparam fc = $&code
  reset
  op
  let core_at[code] = abs(@n.xbias.xcore_ref.nsg13_lv_pmos[ids])
  let gm1_at[code] = i(vmgm1)
  if code eq 15
    let gmid_core = @n.xbias.xcore_ref.nsg13_lv_pmos[gm] / abs(@n.xbias.xcore_ref.nsg13_lv_pmos[ids])
    let gmid_weak_limit = @n.xprobe.nsg13_lv_pmos[gm] / abs(@n.xprobe.nsg13_lv_pmos[ids])
    let ic_core_fc15 = ((2 * gmid_weak_limit / gmid_core - 1)^2 - 1) / 4
    echo "ic_core_fc15 = $&ic_core_fc15"
  end
  let code = code + 1
end
let step_pct = (core_at[1,15] / core_at[0,14] - 1) * 100
let gm1_step_pct = (gm1_at[1,15] / gm1_at[0,14] - 1) * 100
let step_max_pct = vecmax(step_pct)
let step_min_pct = vecmin(step_pct)
let gm1_step_max_pct = vecmax(gm1_step_pct)
let gm1_step_min_pct = vecmin(gm1_step_pct)
let trim_range = core_at[15] / core_at[0]
let core_fc0_ua = core_at[0] * 1e6
let core_fc15_ua = core_at[15] * 1e6
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "gm1_step_max_pct = $&gm1_step_max_pct"
echo "gm1_step_min_pct = $&gm1_step_min_pct"
echo "trim_range = $&trim_range"
echo "core_fc0_ua = $&core_fc0_ua"
echo "core_fc15_ua = $&core_fc15_ua"
alterparam fc = 8

* Move the supply by 10 % either way and print the change of the sinks.
alterparam vdd = 1.08
reset
op
let keep[3] = i(vmgm1)
let keep[5] = abs(@n.xbias.xcore_ref.nsg13_lv_pmos[ids])
alterparam vdd = 1.32
reset
op
let ib_gm1_supply_pct = (i(vmgm1) / keep[3] - 1) * 100
let core_supply_pct = (abs(@n.xbias.xcore_ref.nsg13_lv_pmos[ids]) / keep[5] - 1) * 100
echo "ib_gm1_supply_pct = $&ib_gm1_supply_pct"
echo "core_supply_pct = $&core_supply_pct"
let vnominal = keep[0]
alterparam vdd = $&vnominal

* Ramp the supply from zero in 1 us and in 1 ms at nf = 0.6 V, and in 1 us with nf at the
* top of its range, where the gate nets take longest to charge, and time it against rdy.
while case < 3
  set tag = ""
  let keep[2] = 1e-6
  alterparam tramp = 1u
  if case eq 1
    set tag = "_1ms"
    let keep[2] = 1e-3
    alterparam tramp = 1m
  end
  if case eq 2
    set tag = "_nfhigh"
    let vhigh = keep[0] - 0.3
    alterparam vnf = $&vhigh
  end
  reset
  let keep[4] = keep[2] + 200e-6
  let tstop = keep[4]
  let tmax = keep[2] / 2000 + 0.1e-6
  save v(vdd) v(rdy) v(vgp1) v(vgp2) v(vgp3) v(vgpb) i(vmgm1) i(vmgm2) i(vmgm3) i(vmdac) i(vmbuf) i(vblk) @n.xbias.xcore_ref.nsg13_lv_pmos[ids]
  tran 20n $&tstop 0 $&tmax uic
  let n = length(time)
  let idx = vector(n)
  let tramp = keep[2]

* A transient that stops on a too small time step still leaves vectors behind.
  let tran_complete = time[n - 1] ge keep[4] * 0.999
  echo "tran_complete$tag = $&tran_complete"

* last time the core current is outside 1 % of its final value
  let core = abs(@n.xbias.xcore_ref.nsg13_lv_pmos[ids])
  let last = vecmax((abs(core / core[n - 1] - 1) gt 0.01) * idx)
  let core_settle_us = (time[last] - tramp) * 1e6
  echo "core_settle_us$tag = $&core_settle_us"

* last time any sink is outside 2 % of its final value
  let sinks_settle = 0
  foreach pin vmgm1 vmgm2 vmgm3 vmdac vmbuf
    let ipin = i($pin)
    let last = vecmax((abs(ipin / ipin[n - 1] - 1) gt 0.02) * idx)
    let tlast = time[last]
    let sinks_settle = (tlast gt sinks_settle) * tlast + (tlast le sinks_settle) * sinks_settle
  end
  let sinks_settle_us = (sinks_settle - tramp) * 1e6
  echo "sinks_settle_us$tag = $&sinks_settle_us"

* last time any gate net is more than 5 mV from its final value
  let gates_settle = 0
  foreach net vgp1 vgp2 vgp3 vgpb
    let vnet = v($net)
    let last = vecmax((abs(vnet - vnet[n - 1]) gt 5e-3) * idx)
    let tlast = time[last]
    let gates_settle = (tlast gt gates_settle) * tlast + (tlast le gates_settle) * gates_settle
  end
  let gates_settle_us = (gates_settle - tramp) * 1e6
  echo "gates_settle_us$tag = $&gates_settle_us"

* rdy edge, its level up to 5 us before it once the core runs and vdd is above 0.5 V, the
* supply at the edge and the peak supply current
  let rising = (v(rdy) gt 0.5 * v(vdd)) * (v(vdd) gt 0.5)
  let first = n - vecmax(rising * (n - idx))
  let rdy_us = (time[first] - tramp) * 1e6
  let rdy_vdd = v(vdd)[first]
  let running = (core gt 0.1 * core[n - 1]) * (v(vdd) gt 0.5) * (time lt time[first] - 5e-6)
  let rdy_low_max_mv = vecmax(v(rdy) * running) * 1000
  let rdy_final = v(rdy)[n - 1]
  let nlast = n - 1
  let supply_peak_ua = vecmax(-i(vblk)[10,$&nlast]) * 1e6
  let rdy_after_gates_us = rdy_us - gates_settle_us
  echo "rdy_us$tag = $&rdy_us"
  echo "rdy_after_gates_us$tag = $&rdy_after_gates_us"
  echo "rdy_vdd$tag = $&rdy_vdd"
  echo "rdy_low_max_mv$tag = $&rdy_low_max_mv"
  echo "rdy_final$tag = $&rdy_final"
  echo "supply_peak_ua$tag = $&supply_peak_ua"
  let case = case + 1
end
.endc
.end
