* heila_gm block bench
.option method=gear reltol=1e-4

* Supply and input common mode
vsupply vdd 0 {vdd}
vcm cm 0 0.6

* Replica gate bias
* The replica's source is forced 0.2 V above its well by an ideal source, which only a
* block bench may do, so both pairs below sit at V_SW 0.2 V at every common mode.
vsw rsource cm 0.2
xreplica vgp vgp rsource cm sg13_lv_pmos w=20u l=10u ng=2
ireplica vgp 0 37.5n
cgate vgp vdd 2p

* Tail references, plain sinks in place of the bias block's NMOS mirrors
iamp ibamp 0 100n
iprobe ibprobe 0 100n

* Gain cell with a DC servo on inn
* The servo sets inn so that no current flows into the forced output, so the sweep of the
* output gives the open-loop transfer. Limit it to 0.3 V around cm, because an unlimited
* servo settled with inn near -0.2 V in some runs. The 1 pF stands for the next stage's well.
vampinp inpamp cm 0
bservo inn_amp cm v = 0.3*tanh(1e10*i(vampout)/0.3)
vampout outamp 0 0.6
cload outamp 0 1p
xamp vdd 0 inpamp inn_amp outamp ibamp vgp vgp trpamp trnamp heila_gm

* Probe cell for transconductance and node capacitances
* The probe's output has no load, so out_cap is the cell's own capacitance.
vprobeinp inpprobe cm 0 ac 0.5
vprobeinn innprobe cm 0 ac 0.5 180
vprobeout outprobe 0 0.6 ac 0
xprobe vdd 0 inpprobe innprobe outprobe ibprobe vgp vgp trpprobe trnprobe heila_gm

.control
* Offset shares at 0.6 V
* Step each device's threshold alone, read the servo cell's offset at its wells, and weight
* it by the kit's mismatch sigma for the device's area (sg13g2_moslv_mismatch.lib: 3.9 and
* 2.2 mV um for the threshold, 0.5 and 0.33 % um for the current factor, NMOS and PMOS).
* A current factor error of x is a threshold error of x ID/gm, so it is scaled from the same
* step: stepping factuo itself stopped the operating point at ff_hot. Every device of a
* stack has its own draw.
op
let offset_base = v(inn_amp) - v(cm)
set offset_base = "$&offset_base"
set step = 1e-3
set avt_nmos = 3.9e-3
set avt_pmos = 2.2e-3
set au_nmos = 5e-3
set au_pmos = 3.3e-3
set total = 0

* input pair
set sumsq = 0
foreach dev xinputp xinputn
  let area = @n.xamp.{$dev}.nsg13_lv_pmos[w] * @n.xamp.{$dev}.nsg13_lv_pmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = $step
  op
  let share_vt = (v(inn_amp) - v(cm) - $offset_base) / $step * $avt_pmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  let share_u = share_vt / $avt_pmos * @n.xamp.{$dev}.nsg13_lv_pmos[ids] / @n.xamp.{$dev}.nsg13_lv_pmos[gm] * $au_pmos
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = 0
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_pair_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* folding sinks
set sumsq = 0
foreach dev xsinka1 xsinka2 xsinka3 xsinka4 xsinka5 xsinka6 xsinka7 xsinka8 xsinka9 xsinka10 xsinka11 xsinka12 xsinka13 xsinka14 xsinkb1 xsinkb2 xsinkb3 xsinkb4 xsinkb5 xsinkb6 xsinkb7 xsinkb8 xsinkb9 xsinkb10 xsinkb11 xsinkb12 xsinkb13 xsinkb14
  let area = @n.xamp.{$dev}.nsg13_lv_nmos[w] * @n.xamp.{$dev}.nsg13_lv_nmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xamp.{$dev}.nsg13_lv_nmos[delvto] = $step
  op
  let share_vt = (v(inn_amp) - v(cm) - $offset_base) / $step * $avt_nmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  let share_u = share_vt / $avt_nmos * @n.xamp.{$dev}.nsg13_lv_nmos[ids] / @n.xamp.{$dev}.nsg13_lv_nmos[gm] * $au_nmos
  alter @n.xamp.{$dev}.nsg13_lv_nmos[delvto] = 0
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_sinks_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* PMOS mirror
set sumsq = 0
foreach dev xmirrora1 xmirrora2 xmirrora3 xmirrora4 xmirrorb1 xmirrorb2 xmirrorb3 xmirrorb4
  let area = @n.xamp.{$dev}.nsg13_lv_pmos[w] * @n.xamp.{$dev}.nsg13_lv_pmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = $step
  op
  let share_vt = (v(inn_amp) - v(cm) - $offset_base) / $step * $avt_pmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  let share_u = share_vt / $avt_pmos * @n.xamp.{$dev}.nsg13_lv_pmos[ids] / @n.xamp.{$dev}.nsg13_lv_pmos[gm] * $au_pmos
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = 0
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_mirror_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* NMOS cascodes
set sumsq = 0
foreach dev xcascodea xcascodeb
  let area = @n.xamp.{$dev}.nsg13_lv_nmos[w] * @n.xamp.{$dev}.nsg13_lv_nmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xamp.{$dev}.nsg13_lv_nmos[delvto] = $step
  op
  let share_vt = (v(inn_amp) - v(cm) - $offset_base) / $step * $avt_nmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  let share_u = share_vt / $avt_nmos * @n.xamp.{$dev}.nsg13_lv_nmos[ids] / @n.xamp.{$dev}.nsg13_lv_nmos[gm] * $au_nmos
  alter @n.xamp.{$dev}.nsg13_lv_nmos[delvto] = 0
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end

* PMOS cascodes
foreach dev xcascodepa xcascodepb
  let area = @n.xamp.{$dev}.nsg13_lv_pmos[w] * @n.xamp.{$dev}.nsg13_lv_pmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = $step
  op
  let share_vt = (v(inn_amp) - v(cm) - $offset_base) / $step * $avt_pmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  let share_u = share_vt / $avt_pmos * @n.xamp.{$dev}.nsg13_lv_pmos[ids] / @n.xamp.{$dev}.nsg13_lv_pmos[gm] * $au_pmos
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = 0
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_cascodes_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* cascode amplifier inputs
set sumsq = 0
foreach dev xauxsensea xauxrefa xauxsenseb xauxrefb
  let area = @n.xamp.{$dev}.nsg13_lv_pmos[w] * @n.xamp.{$dev}.nsg13_lv_pmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = $step
  op
  let share_vt = (v(inn_amp) - v(cm) - $offset_base) / $step * $avt_pmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  let share_u = share_vt / $avt_pmos * @n.xamp.{$dev}.nsg13_lv_pmos[ids] / @n.xamp.{$dev}.nsg13_lv_pmos[gm] * $au_pmos
  alter @n.xamp.{$dev}.nsg13_lv_pmos[delvto] = 0
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end

* cascode amplifier loads
foreach dev xauxdioda1 xauxdioda2 xauxloada1 xauxloada2 xauxdiodb1 xauxdiodb2 xauxloadb1 xauxloadb2
  let area = @n.xamp.{$dev}.nsg13_lv_nmos[w] * @n.xamp.{$dev}.nsg13_lv_nmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xamp.{$dev}.nsg13_lv_nmos[delvto] = $step
  op
  let share_vt = (v(inn_amp) - v(cm) - $offset_base) / $step * $avt_nmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  let share_u = share_vt / $avt_nmos * @n.xamp.{$dev}.nsg13_lv_nmos[ids] / @n.xamp.{$dev}.nsg13_lv_nmos[gm] * $au_nmos
  alter @n.xamp.{$dev}.nsg13_lv_nmos[delvto] = 0
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_amplifiers_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

let total_mv = 1e3 * sqrt($total)
echo "offset_sigma_mv = $&total_mv"

op
let vddv = v(vdd)
let cmhiv = vddv - 0.3
let vmaxv = vddv - 0.05
set vddset = "$&vddv"
set cmhi = "$&cmhiv"
set vmax = "$&vmaxv"
foreach cmv 0.3 0.6 $cmhi
  if $cmv < 0.45
    set tag = lo
  else
    if $cmv < 0.75
      set tag = mid
    else
      set tag = hi
    end
  end
  alter vcm dc = $cmv
  alter vprobeout dc = $cmv

  * Print the operating point of the probe cell
  op
  let vsw_inp = v(xprobe.source) - v(inpprobe)
  let vsw_inn = v(xprobe.source) - v(innprobe)
  let vds_tail = $vddset - v(xprobe.source)
  let gmb_gm = @n.xprobe.xinputp.nsg13_lv_pmos[gmb] / @n.xprobe.xinputp.nsg13_lv_pmos[gm]
  let fold = v(trpprobe)
  let iwell = i(vprobeinp) * 1e12
  let itotal = -i(vsupply) * 1e9
  echo "vsw_inp_$tag = $&vsw_inp"
  echo "vsw_inn_$tag = $&vsw_inn"
  echo "vds_tail_$tag = $&vds_tail"
  echo "gmb_over_gm_$tag = $&gmb_gm"
  echo "fold_v_$tag = $&fold"
  echo "well_current_pa_$tag = $&iwell"
  echo "bench_supply_na_$tag = $&itotal"

  * Print the branch currents at mid-scale input
  if $cmv = 0.6
    let ib_ref = @n.xprobe.xref.nsg13_lv_pmos[ids] * 1e9
    let ib_tail = @n.xprobe.xtail.nsg13_lv_pmos[ids] * 1e9
    let ib_inputp = @n.xprobe.xinputp.nsg13_lv_pmos[ids] * 1e9
    let ib_inputn = @n.xprobe.xinputn.nsg13_lv_pmos[ids] * 1e9
    let ib_sinka = @n.xprobe.xsinka1.nsg13_lv_nmos[ids] * 1e9
    let ib_sinkb = @n.xprobe.xsinkb1.nsg13_lv_nmos[ids] * 1e9
    let ib_cascodea = @n.xprobe.xcascodea.nsg13_lv_nmos[ids] * 1e9
    let ib_cascodeb = @n.xprobe.xcascodeb.nsg13_lv_nmos[ids] * 1e9
    let ib_mirrora = @n.xprobe.xmirrora1.nsg13_lv_pmos[ids] * 1e9
    let ib_mirrorb = @n.xprobe.xmirrorb1.nsg13_lv_pmos[ids] * 1e9
    let ib_auxa = @n.xprobe.xauxtaila.nsg13_lv_pmos[ids] * 1e9
    let ib_auxb = @n.xprobe.xauxtailb.nsg13_lv_pmos[ids] * 1e9
    let ib_sinkbias = @n.xprobe.xbiasn.nsg13_lv_pmos[ids] * 1e9
    let ib_follower = @n.xprobe.xfollow.nsg13_lv_nmos[ids] * 1e9
    let ib_cascodebias = @n.xprobe.xdiodp1.nsg13_lv_pmos[ids] * 1e9
    let icell = ib_ref + ib_tail + ib_mirrora + ib_mirrorb + ib_auxa + ib_auxb + ib_sinkbias + ib_follower + ib_cascodebias
    echo "branch_ref_na = $&ib_ref"
    echo "branch_tail_na = $&ib_tail"
    echo "branch_inputp_na = $&ib_inputp"
    echo "branch_inputn_na = $&ib_inputn"
    echo "branch_sinka_na = $&ib_sinka"
    echo "branch_sinkb_na = $&ib_sinkb"
    echo "branch_cascodea_na = $&ib_cascodea"
    echo "branch_cascodeb_na = $&ib_cascodeb"
    echo "branch_mirrora_na = $&ib_mirrora"
    echo "branch_mirrorb_na = $&ib_mirrorb"
    echo "branch_auxa_na = $&ib_auxa"
    echo "branch_auxb_na = $&ib_auxb"
    echo "branch_sinkbias_na = $&ib_sinkbias"
    echo "branch_follower_na = $&ib_follower"
    echo "branch_cascodebias_na = $&ib_cascodebias"
    echo "cell_supply_na = $&icell"
  end

  * Measure the transconductance and its phase at 10 kHz
  ac lin 1 10 10
  let gm_b = mag(i(vprobeout)) * 1e6
  echo "gm_b_us_$tag = $&gm_b"
  ac lin 1 10k 10k
  let phase = 180 / pi * cph(i(vprobeout))
  echo "gm_phase_10k_deg_$tag = $&phase"

  * Measure the well and output capacitances at 10 kHz
  alter @vprobeinp[acmag] = 1
  alter @vprobeinn[acmag] = 0
  ac lin 1 10k 10k
  let cwell = -imag(i(vprobeinp)) / (2 * pi * 10k) * 1e12
  echo "well_cap_pf_$tag = $&cwell"
  alter @vprobeinp[acmag] = 0
  alter @vprobeout[acmag] = 1
  ac lin 1 10k 10k
  let cout = -imag(i(vprobeout)) / (2 * pi * 10k) * 1e12
  echo "out_cap_pf_$tag = $&cout"
  alter @vprobeout[acmag] = 0
  alter @vprobeinp[acmag] = 0.5
  alter @vprobeinn[acmag] = 0.5

  * Sweep the forced output with the servo closed
  dc vampout 0.6 0.1 -0.01
  * Start the sweep at 0.15 V, because its first point at 0.1 V with the wells at 0.3 V
  * found no operating point.
  dc vampout 0.15 $vmax 0.005
  let gain = -1 / deriv(v(inn_amp))
  let gain_db = 20 * log10(abs(gain))
  meas dc gain_mid find gain_db at=0.6
  meas dc gain_cm find gain_db at=$cmv
  meas dc out_low when gain_db=64 rise=1
  meas dc out_high when gain_db=64 fall=last
  meas dc offset_cm find v(inn_amp) at=$cmv
  meas dc trp_low find v(trpamp) at=0.3
  meas dc drainb_high find v(xamp.drainb) at=$cmhi
  let offset_mv = (offset_cm - $cmv) * 1e3
  let vds_cascode_low = 0.3 - trp_low
  let vds_cascodep_high = drainb_high - $cmhi
  let vds_mirror_high = $vddset - drainb_high
  echo "dc_gain_db_$tag = $&gain_mid"
  echo "dc_gain_db_out_at_cm_$tag = $&gain_cm"
  echo "swing_low_v_$tag = $&out_low"
  echo "swing_high_v_$tag = $&out_high"
  echo "offset_systematic_mv_$tag = $&offset_mv"
  echo "vds_sink_at_out_low_$tag = $&trp_low"
  echo "vds_cascode_at_out_low_$tag = $&vds_cascode_low"
  echo "vds_cascodep_at_out_high_$tag = $&vds_cascodep_high"
  echo "vds_mirror_at_out_high_$tag = $&vds_mirror_high"
end
.endc
.end
