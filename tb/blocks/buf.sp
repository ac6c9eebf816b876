* heila_buf block bench
.param vsw0=0.1 hold_offset=10m

* follower alone for the offset shares, the output range and the gate bias
* These read xb only, so the other three copies are left out until the control section
* sets alone to 0 and resets, and each operating point solves one buffer, not four.
.param alone=1

* start values of the follower's nets
* Without them every operating point starts from zero and falls into gmin stepping. The
* defaults are the tt operating point at 0.6 V, and the control section replaces them with
* the run's own operating point before the offset shares.
.param ns_cascgate=0.427 ns_cascmid1=0.1151 ns_cascmid2=0.06503 ns_cascmid3=0.02918
+ ns_cs=0.7244 ns_diode1=0.1264 ns_diode2=0.09893 ns_diode3=0.08091 ns_diode4=0.0669
+ ns_diode5=0.0552 ns_diode6=0.04501 ns_diode7=0.03592 ns_diode8=0.02765 ns_diode9=0.02003
+ ns_diode10=0.01293 ns_diode11=0.006281 ns_fold1=0.213 ns_fold2=0.2133 ns_mirror=0.7338
+ ns_mirrora=1.159 ns_mirrorb=1.159 ns_outgate=0.3123 ns_sinka1=0.1299 ns_sinka2=0.1031
+ ns_sinka3=0.08486 ns_sinka4=0.07042 ns_sinka5=0.05825 ns_sinka6=0.04759 ns_sinka7=0.03803
+ ns_sinka8=0.02931 ns_sinka9=0.02125 ns_sinka10=0.01374 ns_sinka11=0.006677
+ ns_sinkb1=0.1299 ns_sinkb2=0.1032 ns_sinkb3=0.08487 ns_sinkb4=0.07043 ns_sinkb5=0.05826
+ ns_sinkb6=0.0476 ns_sinkb7=0.03804 ns_sinkb8=0.02931 ns_sinkb9=0.02125 ns_sinkb10=0.01374
+ ns_sinkb11=0.006677 ns_sinkgate=0.3261 ns_stage1=0.7468 ns_tailcopy1=0.1384
+ ns_tailcopy2=0.1066 ns_tailcopy3=0.08674 ns_tailcopy4=0.07155 ns_tailcopy5=0.05895
+ ns_tailcopy6=0.04803 ns_tailcopy7=0.0383 ns_tailcopy8=0.02947 ns_tailcopy9=0.02134
+ ns_tailcopy10=0.01378 ns_tailcopy11=0.006689 ns_tailgate=0.8345 ns_zero=0.7468
.if (alone == 1)
.nodeset v(xb.cascgate)={ns_cascgate} v(xb.cascmid1)={ns_cascmid1}
+ v(xb.cascmid2)={ns_cascmid2} v(xb.cascmid3)={ns_cascmid3} v(xb.cs)={ns_cs}
+ v(xb.diode1)={ns_diode1} v(xb.diode2)={ns_diode2} v(xb.diode3)={ns_diode3}
+ v(xb.diode4)={ns_diode4} v(xb.diode5)={ns_diode5} v(xb.diode6)={ns_diode6}
+ v(xb.diode7)={ns_diode7} v(xb.diode8)={ns_diode8} v(xb.diode9)={ns_diode9}
+ v(xb.diode10)={ns_diode10} v(xb.diode11)={ns_diode11} v(xb.fold1)={ns_fold1}
+ v(xb.fold2)={ns_fold2} v(xb.mirror)={ns_mirror} v(xb.mirrora)={ns_mirrora}
+ v(xb.mirrorb)={ns_mirrorb} v(xb.outgate)={ns_outgate} v(xb.sinka1)={ns_sinka1}
+ v(xb.sinka2)={ns_sinka2} v(xb.sinka3)={ns_sinka3} v(xb.sinka4)={ns_sinka4}
+ v(xb.sinka5)={ns_sinka5} v(xb.sinka6)={ns_sinka6} v(xb.sinka7)={ns_sinka7}
+ v(xb.sinka8)={ns_sinka8} v(xb.sinka9)={ns_sinka9} v(xb.sinka10)={ns_sinka10}
+ v(xb.sinka11)={ns_sinka11} v(xb.sinkb1)={ns_sinkb1} v(xb.sinkb2)={ns_sinkb2}
+ v(xb.sinkb3)={ns_sinkb3} v(xb.sinkb4)={ns_sinkb4} v(xb.sinkb5)={ns_sinkb5}
+ v(xb.sinkb6)={ns_sinkb6} v(xb.sinkb7)={ns_sinkb7} v(xb.sinkb8)={ns_sinkb8}
+ v(xb.sinkb9)={ns_sinkb9} v(xb.sinkb10)={ns_sinkb10} v(xb.sinkb11)={ns_sinkb11}
+ v(xb.sinkgate)={ns_sinkgate} v(xb.stage1)={ns_stage1} v(xb.tailcopy1)={ns_tailcopy1}
+ v(xb.tailcopy2)={ns_tailcopy2} v(xb.tailcopy3)={ns_tailcopy3}
+ v(xb.tailcopy4)={ns_tailcopy4} v(xb.tailcopy5)={ns_tailcopy5}
+ v(xb.tailcopy6)={ns_tailcopy6} v(xb.tailcopy7)={ns_tailcopy7}
+ v(xb.tailcopy8)={ns_tailcopy8} v(xb.tailcopy9)={ns_tailcopy9}
+ v(xb.tailcopy10)={ns_tailcopy10} v(xb.tailcopy11)={ns_tailcopy11}
+ v(xb.tailgate)={ns_tailgate} v(xb.zero)={ns_zero}
.endif

* supplies, one a copy so that each copy's current reads alone
.if (alone == 0)
vdda vdda 0 {vdd}
.endif
vddb vddb 0 {vdd}
.if (alone == 0)
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
.endif
vin inp 0 dc 0.6 ac 0
vref vswref 0 {vsw0}

* Sink each ib with an ideal source, where the bias block's mirror output will be.
.if (alone == 0)
iiba iba 0 250n
.endif
iibb ibb 0 250n
.if (alone == 0)
iibc ibc 0 250n
iibd ibd 0 250n
.endif

* Track the wells with the gate bias, as the replica in heila_bias does. The control block
* trims vshift until the pair's common source sits vsw0 above the wells.
egp vgpx 0 inp 0 1
vshift vgp vgpx -0.16

* loop gain of the follower
* Open the loop at inn, a well whose load on out is about 40 fF against the 2 pF. The
* inductor closes the loop at DC, so the output rests where the follower puts it, and the
* capacitor drives inn at AC. The loop gain is -v(outa)/v(inna).
.if (alone == 0)
xa vdda 0 inp inna outa iba vgp heila_buf
lbreak outa inna 1e12
cbreak inna acin 1
vac acin 0 dc 0 ac 1
rloada outa adca 500
xcloada adca 0 cap_cmim w=36.5u l=36.5u
.endif

* follower with the ADC's sampling kick
* Step a source behind the 2 pF by 0.3 V, as a sampling capacitor arriving 0.3 V away does.
xb vddb 0 inp outb outb ibb vgp heila_buf
rloadb outb adcb 500
xcloadb adcb kick cap_cmim w=36.5u l=36.5u
vkick kick 0 pwl(0 0 10u 0 10.01u 0.3 40u 0.3 40.01u 0)

* followers held by the precharge switch until rdy rises, out starting at 0 V
* Give each an input offset of one sign, so that the buffer pushes against the switch
* as a die with that offset does.
.if (alone == 0)
vosc inpc inp {hold_offset}
xc vddc 0 inpc outc outc ibc vgp heila_buf
rloadc outc adcc 500
xcloadc adcc 0 cap_cmim w=36.5u l=36.5u
xprecn outc rdyb holdc 0 sg13_lv_nmos w=1u l=0.5u ng=1
xprecp outc rdy holdc vddc sg13_lv_pmos w=2u l=0.5u ng=1
vholdc holdc inp 0
vosd inpd inp {-hold_offset}
xd vddd 0 inpd outd outd ibd vgp heila_buf
rloadd outd adcd 500
xcloadd adcd 0 cap_cmim w=36.5u l=36.5u
xpredn outd rdyb holdd 0 sg13_lv_nmos w=1u l=0.5u ng=1
xpredp outd rdy holdd vddd sg13_lv_pmos w=2u l=0.5u ng=1
vholdd holdd inp 0
vrdy rdy 0 pwl(0 0 20u 0 20.1u {vdd})
vrdyb rdyb 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
.ic v(outc)=0 v(adcc)=0 v(outd)=0 v(adcd)=0
.endif

.control
set noaskquit
op
let vswset = v(vswref)
set vsw0v = "$&vswset"
let topset = v(vddb) - 0.1
set vtop = "$&topset"
let highset = v(vddb) - 0.3
set vhigh = "$&highset"
set shiftv = -0.16

* Solve the gate bias and the shares to 1 ppm, here and again after the reset, which drops
* the option. Started near the answer from the nodesets, Newton otherwise stops with cs and
* out anywhere within the default 0.1 % of their values, and the gate bias moved by 0.7 mV.
option reltol=1e-6 vntol=1e-10

* set the gate bias at 0.6 V
repeat 6
  alter vshift dc = $shiftv
  op
  let shiftset = $shiftv + $vsw0v - (v(xb.cs) - v(inp))
  set shiftv = "$&shiftset"
end
alter vshift dc = $shiftv

* take the start values from this operating point
op
set nets = ( cascgate cascmid1 cascmid2 cascmid3 cs diode1 diode2 diode3 diode4 diode5
+ diode6 diode7 diode8 diode9 diode10 diode11 fold1 fold2 mirror mirrora mirrorb outgate
+ sinka1 sinka2 sinka3 sinka4 sinka5 sinka6 sinka7 sinka8 sinka9 sinka10 sinka11 sinkb1
+ sinkb2 sinkb3 sinkb4 sinkb5 sinkb6 sinkb7 sinkb8 sinkb9 sinkb10 sinkb11 sinkgate stage1
+ tailcopy1 tailcopy2 tailcopy3 tailcopy4 tailcopy5 tailcopy6 tailcopy7 tailcopy8 tailcopy9
+ tailcopy10 tailcopy11 tailgate zero )
foreach net $nets
  let start = v(xb.{$net})
  alterparam ns_{$net} = $&start
end
reset
alter vshift dc = $shiftv
option reltol=1e-6 vntol=1e-10

* offset shares at 0.6 V
* Step each device's threshold and current factor alone and weight the follower's error by
* the kit's mismatch sigma for that device's area (sg13g2_moslv_mismatch.lib: 3.9 and
* 2.2 mV um for the threshold, 0.5 and 0.33 % um for the current factor, NMOS and PMOS).
* Every device of a stack has its own draw, so each is stepped alone.
op
let errbase = v(outb) - v(inp)
set errbase = "$&errbase"
let ratio_pair = @n.xb.xmp1.nsg13_lv_pmos[gm] / @n.xb.xmp1.nsg13_lv_pmos[gmb]
set ratio_pair = "$&ratio_pair"
set step = 1e-3
set factor = 1.001
set avt_nmos = 3.9e-3
set avt_pmos = 2.2e-3
set au_nmos = 5e-3
set au_pmos = 3.3e-3
set total = 0

* check the step against gm/gm_b of the out-side device
alter @n.xb.xmp1.nsg13_lv_pmos[delvto] = $step
op
let check = abs(v(outb) - v(inp) - $errbase) / $step / $ratio_pair
alter @n.xb.xmp1.nsg13_lv_pmos[delvto] = 0
echo "offset_step_check = $&check"

* input pair
set sumsq = 0
foreach dev xmp1 xmp2
  let area = @n.xb.{$dev}.nsg13_lv_pmos[w] * @n.xb.{$dev}.nsg13_lv_pmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xb.{$dev}.nsg13_lv_pmos[delvto] = $step
  op
  let share_vt = (v(outb) - v(inp) - $errbase) / $step * $avt_pmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  alter @n.xb.{$dev}.nsg13_lv_pmos[delvto] = 0
  alter @n.xb.{$dev}.nsg13_lv_pmos[factuo] = $factor
  op
  let share_u = (v(outb) - v(inp) - $errbase) / $step * $au_pmos / sqrt($area_um2)
  alter @n.xb.{$dev}.nsg13_lv_pmos[factuo] = 1
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_pair_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* folding sinks
set sumsq = 0
foreach dev xmna1 xmna2 xmna3 xmna4 xmna5 xmna6 xmna7 xmna8 xmna9 xmna10 xmna11 xmna12 xmnb1 xmnb2 xmnb3 xmnb4 xmnb5 xmnb6 xmnb7 xmnb8 xmnb9 xmnb10 xmnb11 xmnb12
  let area = @n.xb.{$dev}.nsg13_lv_nmos[w] * @n.xb.{$dev}.nsg13_lv_nmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xb.{$dev}.nsg13_lv_nmos[delvto] = $step
  op
  let share_vt = (v(outb) - v(inp) - $errbase) / $step * $avt_nmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  alter @n.xb.{$dev}.nsg13_lv_nmos[delvto] = 0
  alter @n.xb.{$dev}.nsg13_lv_nmos[factuo] = $factor
  op
  let share_u = (v(outb) - v(inp) - $errbase) / $step * $au_nmos / sqrt($area_um2)
  alter @n.xb.{$dev}.nsg13_lv_nmos[factuo] = 1
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_sinks_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* mirror load
set sumsq = 0
foreach dev xmp3a xmp3b xmp4a xmp4b
  let area = @n.xb.{$dev}.nsg13_lv_pmos[w] * @n.xb.{$dev}.nsg13_lv_pmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xb.{$dev}.nsg13_lv_pmos[delvto] = $step
  op
  let share_vt = (v(outb) - v(inp) - $errbase) / $step * $avt_pmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  alter @n.xb.{$dev}.nsg13_lv_pmos[delvto] = 0
  alter @n.xb.{$dev}.nsg13_lv_pmos[factuo] = $factor
  op
  let share_u = (v(outb) - v(inp) - $errbase) / $step * $au_pmos / sqrt($area_um2)
  alter @n.xb.{$dev}.nsg13_lv_pmos[factuo] = 1
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_mirror_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* folding cascodes
set sumsq = 0
foreach dev xmn3 xmn4
  let area = @n.xb.{$dev}.nsg13_lv_nmos[w] * @n.xb.{$dev}.nsg13_lv_nmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xb.{$dev}.nsg13_lv_nmos[delvto] = $step
  op
  let share_vt = (v(outb) - v(inp) - $errbase) / $step * $avt_nmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  alter @n.xb.{$dev}.nsg13_lv_nmos[delvto] = 0
  alter @n.xb.{$dev}.nsg13_lv_nmos[factuo] = $factor
  op
  let share_u = (v(outb) - v(inp) - $errbase) / $step * $au_nmos / sqrt($area_um2)
  alter @n.xb.{$dev}.nsg13_lv_nmos[factuo] = 1
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_cascodes_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* PMOS copies and output device
set sumsq = 0
foreach dev xmpb xmps xmpn xmpm xmptd xmpt xmp6
  let area = @n.xb.{$dev}.nsg13_lv_pmos[w] * @n.xb.{$dev}.nsg13_lv_pmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xb.{$dev}.nsg13_lv_pmos[delvto] = $step
  op
  let share_vt = (v(outb) - v(inp) - $errbase) / $step * $avt_pmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  alter @n.xb.{$dev}.nsg13_lv_pmos[delvto] = 0
  alter @n.xb.{$dev}.nsg13_lv_pmos[factuo] = $factor
  op
  let share_u = (v(outb) - v(inp) - $errbase) / $step * $au_pmos / sqrt($area_um2)
  alter @n.xb.{$dev}.nsg13_lv_pmos[factuo] = 1
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_bias_pmos_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"

* NMOS references and output sink
set sumsq = 0
foreach dev xmnd1 xmnd2 xmnd3 xmnd4 xmnd5 xmnd6 xmnd7 xmnd8 xmnd9 xmnd10 xmnd11 xmnd12 xmnt1 xmnt2 xmnt3 xmnt4 xmnt5 xmnt6 xmnt7 xmnt8 xmnt9 xmnt10 xmnt11 xmnt12 xmnc1 xmnc2 xmnc3 xmnc4 xmnm xmn6
  let area = @n.xb.{$dev}.nsg13_lv_nmos[w] * @n.xb.{$dev}.nsg13_lv_nmos[l] * 1e12
  set area_um2 = "$&area"
  alter @n.xb.{$dev}.nsg13_lv_nmos[delvto] = $step
  op
  let share_vt = (v(outb) - v(inp) - $errbase) / $step * $avt_nmos / sqrt($area_um2)
  set share_vt_v = "$&share_vt"
  alter @n.xb.{$dev}.nsg13_lv_nmos[delvto] = 0
  alter @n.xb.{$dev}.nsg13_lv_nmos[factuo] = $factor
  op
  let share_u = (v(outb) - v(inp) - $errbase) / $step * $au_nmos / sqrt($area_um2)
  alter @n.xb.{$dev}.nsg13_lv_nmos[factuo] = 1
  let sumsq = $sumsq + ($share_vt_v)^2 + share_u^2
  set sumsq = "$&sumsq"
end
let share_mv = 1e3 * sqrt($sumsq)
echo "offset_bias_nmos_mv = $&share_mv"
let total = $total + $sumsq
set total = "$&total"
let total_mv = 1e3 * sqrt($total)
echo "offset_sigma_mv = $&total_mv"

* output range of the follower, gates tracking the wells
* Sweep at the default tolerance, because each point starts from the one before.
option reltol=1e-3 vntol=1e-6
dc vin 0.02 $vtop 5m
let err = 1e3*(v(outb) - v(inp))
meas dc err_mid find err at=0.6
let dev = abs(err - err_mid)
* Take the ends from products, not measures, because a range that reaches the end of the
* sweep never crosses 1 mV there and reads as that end.
let sweep = v(inp)
let off_low = (dev gt 1) * (sweep lt 0.6)
let off_high = (dev gt 1) * (sweep gt 0.6)
let out_low = vecmax(sweep * off_low + 0.02 * (1 - off_low))
let out_high = vecmin(sweep * off_high + $vtop * (1 - off_high))
echo "out_low = $&out_low"
echo "out_high = $&out_high"

* set the gate bias at each level on the follower alone
option reltol=1e-6 vntol=1e-10
foreach vinv 0.3 0.6 $vhigh
  alter vin dc = $vinv
  repeat 6
    alter vshift dc = $shiftv
    op
    let shiftset = $shiftv + $vsw0v - (v(xb.cs) - v(inp))
    set shiftv = "$&shiftset"
  end
  if $vinv < 0.45
    set shift_low = $shiftv
  else
    if $vinv < 0.7
      set shift_mid = $shiftv
    else
      set shift_high = $shiftv
    end
  end
end

* all four copies for the loop gain, kick and hold
alterparam alone = 0
reset

* figures at 0.3 V, 0.6 V and vdd - 0.3 V
foreach vinv 0.3 0.6 $vhigh
  if $vinv < 0.45
    set level = low
    set shiftv = $shift_low
  else
    if $vinv < 0.7
      set level = mid
      set shiftv = $shift_mid
    else
      set level = high
      set shiftv = $shift_high
    end
  end
  alter vin dc = $vinv
  alter vshift dc = $shiftv

  * operating point
  op
  let vgp_v = v(vgp)
  let vsw_inp = v(xb.cs) - v(inp)
  let vsw_inn = v(xb.cs) - v(outb)
  let gm_b_us = 1e6 * @n.xb.xmp2.nsg13_lv_pmos[gmb]
  let gmb_gm = @n.xb.xmp2.nsg13_lv_pmos[gmb] / @n.xb.xmp2.nsg13_lv_pmos[gm]
  let tail_na = 1e9 * abs(@n.xb.xmpt.nsg13_lv_pmos[ids])
  let sink_na = 1e9 * abs(@n.xb.xmnb1.nsg13_lv_nmos[ids])
  let stage2_na = 1e9 * abs(@n.xb.xmp6.nsg13_lv_pmos[ids])
  let supply_ua = 1e6 * abs(i(vddb))
  let follower_err_mv = 1e3 * (v(outb) - v(inp))
  let fold_v = v(xb.fold2)
  let stage1_v = v(xb.stage1)
  let sinkgate_v = v(xb.sinkgate)
  echo "vin_$level = $vinv"
  echo "vgp_$level = $&vgp_v"
  echo "vsw_inp_$level = $&vsw_inp"
  echo "vsw_inn_$level = $&vsw_inn"
  echo "gm_b_us_$level = $&gm_b_us"
  echo "gmb_gm_$level = $&gmb_gm"
  echo "tail_na_$level = $&tail_na"
  echo "sink_na_$level = $&sink_na"
  echo "stage2_na_$level = $&stage2_na"
  echo "supply_ua_$level = $&supply_ua"
  echo "follower_err_mv_$level = $&follower_err_mv"
  echo "fold_v_$level = $&fold_v"
  echo "stage1_v_$level = $&stage1_v"
  echo "sinkgate_v_$level = $&sinkgate_v"

  * loop gain
  ac dec 20 1m 100meg
  let loop = -v(outa)/v(inna)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let dcgain_db = loopdb[0]
  meas ac ugf when loopdb=0
  meas ac ph_ugf find loopph at=ugf
  let pm_deg = 180 + ph_ugf
  let ugf_khz = ugf/1e3
  echo "dcgain_db_$level = $&dcgain_db"
  echo "ugf_khz_$level = $&ugf_khz"
  echo "pm_deg_$level = $&pm_deg"

  * noise of the follower, 10 Hz to 10 kHz
  alter @vin[acmag] = 1
  noise v(outb) vin dec 20 10 10k
  let noise_uv = 1e6*onoise_total
  echo "noise_uv_$level = $&noise_uv"
  alter @vin[acmag] = 0

  * kick and precharge hold
  * Short the loop break here, because its 1e12 H stalls the time step.
  alter lbreak = 1e-3
  alter cbreak = 1e-12
  tran 5n 70u 0 20n
  alter lbreak = 1e12
  alter cbreak = 1

  * settling to 1 % of the kick, sinking at 10 us and sourcing at 40 us
  meas tran settled_sink find v(adcb) at=39.9u
  let err_sink = abs(v(adcb) - settled_sink)
  let err_source = abs(v(adcb) - v(adcb)[length(v(adcb)) - 1])
  meas tran tset_sink when err_sink=3m fall=last from=10u to=39.9u
  meas tran tset_source when err_source=3m fall=last from=40u to=70u
  let settle_sink_us = 1e6*(tset_sink - 10.01u)
  let settle_source_us = 1e6*(tset_source - 40.01u)
  echo "settle_sink_us_$level = $&settle_sink_us"
  echo "settle_source_us_$level = $&settle_source_us"

  * junction of the out well during the kick that pulls out down
  * Take instants above 0.4 V from products, since a measure that never crosses fails.
  let vswb = v(xb.cs) - v(outb)
  meas tran vsw_kick_max max vswb from=10u to=70u
  let kick_above = (vswb gt 0.4) * (time gt 40u)
  let kick_last = vecmax(kick_above * time)
  let kick_first = vecmin(kick_above * time + 1 - kick_above)
  let kick_above_ns = 1e9*(kick_last - kick_first)*(kick_last gt 0)
  echo "vsw_kick_max_$level = $&vsw_kick_max"
  echo "vsw_kick_above_04_ns_$level = $&kick_above_ns"

  * precharge hold and release
  let vswc = v(xc.cs) - v(outc)
  let vswd = v(xd.cs) - v(outd)
  let last_c = vecmax((vswc gt 0.4) * time)
  let last_d = vecmax((vswd gt 0.4) * time)
  let vsw_above_04_ns = 1e9*(last_c*(last_c ge last_d) + last_d*(last_d gt last_c))
  meas tran hold_src find i(vholdc) at=19.9u
  meas tran hold_snk find i(vholdd) at=19.9u
  meas tran vsw_after_c max vswc from=20.1u to=70u
  meas tran vsw_after_d max vswd from=20.1u to=70u
  meas tran endc find v(outc) at=69.9u
  meas tran endd find v(outd) at=69.9u
  let hold_source_ua = 1e6*hold_src
  let hold_sink_ua = -1e6*hold_snk
  let vsw_release_max = max(vsw_after_c, vsw_after_d)
  let err_c = abs(endc - v(inpc)[0])
  let err_d = abs(endd - v(inpd)[0])
  let release_err_mv = 1e3*max(err_c, err_d)
  echo "vsw_above_04_ns_$level = $&vsw_above_04_ns"
  echo "hold_source_ua_$level = $&hold_source_ua"
  echo "hold_sink_ua_$level = $&hold_sink_ua"
  echo "vsw_release_max_$level = $&vsw_release_max"
  echo "release_err_mv_$level = $&release_err_mv"
end
.endc
.end
