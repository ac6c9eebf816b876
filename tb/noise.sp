HEILA input-referred noise
.include tb/common/macro.inc
vsrc src 0 dc 0.6 ac 1
vvdd vdd 0 {vdd}

.control
op
let idd_ua = -i(vvdd)*1e6
echo "idd_ua = $&idd_ua"
noise v(out) vsrc dec 20 10 10k
setplot noise1
wrdata noise_density.dat inoise_spectrum
setplot noise2
let in_uv = inoise_total*1e6
let out_uv = onoise_total*1e6
echo "in_uvrms = $&in_uv"
echo "out_uvrms = $&out_uv"
.endc
.end
