HEILA cutoff over the 16 trim codes
.include tb/common/macro.inc
vsrc src 0 dc 0.6 ac 1
vvdd vdd 0 {vdd}

.control
let largest = 0
let previous = 0
let code = 0
while code < 16
  alterparam fc = $&code
  reset
  ac dec 200 1k 100k
  meas ac g_ref find vdb(out) at=1k
  let level = g_ref - 3.0103
  meas ac f_3db when vdb(out)=$&level fall=1
  echo "fc=$&code: $&f_3db Hz"
  if code > 0
    let step = 100*abs(f_3db/previous - 1)
    if step > largest
      let largest = step
    end
  end
  let previous = f_3db
  let code = code + 1
end
echo "max_step_pct = $&largest"
.endc
.end
