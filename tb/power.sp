HEILA supply power over the trim codes
.include tb/common/macro.inc
vsrc src 0 dc 0.6
vvdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4 abstol=1e-14 trtol=1

.control
let worst = 0
foreach code 0 15
  alterparam fc = $code
  reset
  tran 1u 400u 0 1u uic
  meas tran iavg avg i(vvdd) from=300u to=400u
  let uw = -iavg*1e6*v(vdd)[length(v(vdd))-1]
  echo "power fc=$code: $&uw uW"
  if uw > worst
    let worst = uw
  end
end
echo "uw = $&worst"
.endc
.end
