* heila_dac block bench
.param code = 32

* Supply and reference sink
vsupply vdd 0 {vdd}
iref ib 0 20n

* Folding nodes held at 0.2 V
vtrp trp 0 0.2
vtrn trn 0 0.2

* Code pins from the code parameter
vos0 os0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vos1 os1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vos2 os2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vos3 os3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vos4 os4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vos5 os5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

xdac vdd 0 os0 os1 os2 os3 os4 os5 ib trp trn heila_dac

.control
op
let vddv = v(vdd)
set vddset = "$&vddv"
let ibpin = v(ib)
let isupply = -i(vsupply) * 1e9
echo "ib_pin_v = $&ibpin"
echo "supply_na_param_code = $&isupply"

* Set one code on the pins and solve
define bitval(word, weight) floor(word / weight) - 2 * floor(word / (2 * weight))

* Measure the end codes for the unit current
foreach c 0 63
  let b0 = $vddset * bitval($c, 1)
  let b1 = $vddset * bitval($c, 2)
  let b2 = $vddset * bitval($c, 4)
  let b3 = $vddset * bitval($c, 8)
  let b4 = $vddset * bitval($c, 16)
  let b5 = $vddset * bitval($c, 32)
  alter vos0 dc = $&b0
  alter vos1 dc = $&b1
  alter vos2 dc = $&b2
  alter vos3 dc = $&b3
  alter vos4 dc = $&b4
  alter vos5 dc = $&b5
  op
  let d = (i(vtrp) - i(vtrn)) * 1e9
  set diff_$c = "$&d"
end
let unit = ($diff_63 - $diff_0) / 126
set unitset = "$&unit"
let ratio = 20 / unit
echo "unit_na = $&unit"
echo "ib_over_unit = $&ratio"

* Sweep every code for the steps
set prev = $diff_0
set worst = 0
set minstep = 10
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let b0 = $vddset * bitval($c, 1)
  let b1 = $vddset * bitval($c, 2)
  let b2 = $vddset * bitval($c, 4)
  let b3 = $vddset * bitval($c, 8)
  let b4 = $vddset * bitval($c, 16)
  let b5 = $vddset * bitval($c, 32)
  alter vos0 dc = $&b0
  alter vos1 dc = $&b1
  alter vos2 dc = $&b2
  alter vos3 dc = $&b3
  alter vos4 dc = $&b4
  alter vos5 dc = $&b5
  op
  let d = (i(vtrp) - i(vtrn)) * 1e9
  let s = i(vtrp) + i(vtrn)
  let step = (d - $prev) / (2 * $unitset)
  let err = abs(step - 1)
  if $c > 0
    if err > $worst
      let w = err
      set worst = "$&w"
    end
    if step < $minstep
      let m = step
      set minstep = "$&m"
    end
  end
  if $c = 0
    echo "diff_code0_na = $&d"
    let sumcm = s * 1e9 / $unitset
    echo "sum_units_code0 = $&sumcm"
  end
  if $c = 31
    echo "diff_code31_na = $&d"
  end
  if $c = 32
    echo "diff_code32_na = $&d"
    echo "step_31_32_lsb = $&step"
    let sumcm = s * 1e9 / $unitset
    echo "sum_units_code32 = $&sumcm"
    let zero = d / $unitset
    echo "diff_code32_units = $&zero"
  end
  if $c = 33
    echo "diff_code33_na = $&d"
  end
  if $c = 63
    echo "diff_code63_na = $&d"
  end
  set prev = "$&d"
end
echo "worst_step_error_lsb = $worst"
echo "min_step_lsb = $minstep"

* Check compliance at full scale with the outputs at 0.1 V and 0.3 V
foreach vout 0.1 0.3
  alter vtrp dc = $vout
  alter vtrn dc = $vout
  op
  let d = (i(vtrp) - i(vtrn)) * 1e9
  let change = (d / $diff_63 - 1) * 100
  echo "diff_code63_pct_change_at_$vout = $&change"
end
.endc
.end
