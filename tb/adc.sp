HEILA output into the ADC's switched sampling capacitor
.include spice/heila_filter.spice
.param os=32 fc=8 vin_high=0 adc_on=1

* filter from its 10 kOhm source, code pins from the supply
vvdd vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc {vin_high ? vdd-0.3 : 0.3}
rsrc src in 10k
xdut vdd 0 in out fc3 fc2 fc1 fc0 os5 os4 os3 os2 os1 os0 heila_filter
vfc0 fc0 0 {vdd*(floor(fc)-2*floor(fc/2))}
vfc1 fc1 0 {vdd*(floor(fc/2)-2*floor(fc/4))}
vfc2 fc2 0 {vdd*(floor(fc/4)-2*floor(fc/8))}
vfc3 fc3 0 {vdd*(floor(fc/8)-2*floor(fc/16))}
vos0 os0 0 {vdd*(floor(os)-2*floor(os/2))}
vos1 os1 0 {vdd*(floor(os/2)-2*floor(os/4))}
vos2 os2 0 {vdd*(floor(os/4)-2*floor(os/8))}
vos3 os3 0 {vdd*(floor(os/8)-2*floor(os/16))}
vos4 os4 0 {vdd*(floor(os/16)-2*floor(os/32))}
vos5 os5 0 {vdd*(floor(os/32)-2*floor(os/64))}

* clock inverters, the kit's sg13g2_inv_1 devices
.subckt clock_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends clock_inverter

* ADC clocks, 20 kS/s from 300 us
* Each 50 us period resets the sampling capacitor to vdd/2 for 1 us, then tracks out until
* 20 ns before the next reset, where the sample is taken. With adc_on at 0 the tracking gate
* stays closed and the reset gate open, which is the same deck without the ADC, and the
* edges move past the end of the run so that they cost no time steps.
vresetclk resetclk_in 0 pulse(0 {vdd} {adc_on ? 300u : 1} 5n 5n 1u 50u)
vtrackclk trackclk_in 0 pulse({(1-adc_on)*vdd} {vdd} {adc_on ? 301.01u : 1} 5n 5n 48.97u 50u)
xresetb_inv resetclk_in resetb vdd 0 clock_inverter
xreset_inv resetb reset vdd 0 clock_inverter
xtrackb_inv trackclk_in trackb vdd 0 clock_inverter
xtrack_inv trackb track vdd 0 clock_inverter
cw_reset reset 0 5f
cw_resetb resetb 0 5f
cw_track track 0 5f
cw_trackb trackb 0 5f

* sampling capacitor behind 500 Ohm and its transmission gates
vmid mid 0 {vdd/2}
rsample out sample_in 500
xtrack_n sample_in track sample 0 sg13_lv_nmos w=2u l=0.13u ng=1
xtrack_p sample_in trackb sample vdd sg13_lv_pmos w=4u l=0.13u ng=1
xreset_n mid reset sample 0 sg13_lv_nmos w=2u l=0.13u ng=1
xreset_p mid resetb sample vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcsample sample 0 cap_cmim w=36.5u l=36.5u
.options method=gear reltol=1e-5 abstol=1e-15 trtol=1

.control
save v(in) v(out) v(sample) v(xdut.nf) v(xdut.xbuf.cs) v(xdut.rdy)

* without the ADC, then with it, each a power-up and three sampling periods
foreach adc 0 1
  alterparam adc_on = $adc
  reset
  tran 0.2u 450u 0 2u uic
  meas tran rdy_at when v(xdut.rdy)=0.6 rise=1

  * source-well bias of the buffer pair while the ADC samples
  let sampling = time ge 300u
  let vsw_nf_mv = 1e3 * vecmax((v(xdut.xbuf.cs) - v(xdut.nf)) * sampling)
  let vsw_out_mv = 1e3 * vecmax((v(xdut.xbuf.cs) - v(out)) * sampling)

  * out - in at the three sampling instants
  let diff = v(out) - v(in)
  meas tran diff1 find diff at=349.98u
  meas tran diff2 find diff at=399.98u
  meas tran diff3 find diff at=449.98u
  let out_in_mv = 1e3 * (diff1 + diff2 + diff3) / 3

  * largest step of out away from nf
  let kick_mv = 1e3 * vecmax(abs(v(xdut.nf) - v(out)) * sampling)

  let rdy_us = 1e6 * rdy_at
  set rdy_us_$adc = "$&rdy_us"
  set vsw_nf_$adc = "$&vsw_nf_mv"
  set vsw_out_$adc = "$&vsw_out_mv"
  set out_in_$adc = "$&out_in_mv"
  set kick_$adc = "$&kick_mv"
end

* power-up before the first sample
* A filter that is not released by 250 us has not settled when sampling starts, so the run
* prints nothing more and fails.
echo "rdy_us = $rdy_us_1"
if $rdy_us_1 > 250
  echo "adc: rdy rose after 250 us"
  quit 1
end

* figures with the ADC
let vsw_max_mv = max($vsw_nf_1, $vsw_out_1)
echo "vsw_max_mv = $&vsw_max_mv"
echo "vsw_nf_mv = $vsw_nf_1"
echo "vsw_out_mv = $vsw_out_1"
echo "kick_mv = $kick_1"
echo "out_in_mv = $out_in_1"

* the same figures without it
let vsw_plain_mv = max($vsw_nf_0, $vsw_out_0)
echo "vsw_plain_mv = $&vsw_plain_mv"
echo "out_in_plain_mv = $out_in_0"

* what the ADC adds to out - in
let shift_uv = 1e3 * abs($out_in_1 - $out_in_0)
echo "out_in_shift_uv = $&shift_uv"
.endc
.end
