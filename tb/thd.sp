HEILA distortion of a 400 mVpp tone
.include tb/common/macro.inc
vsrc src 0 dc 0.6 sin(0.6 0.2 1k)
vvdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4 abstol=1e-14 trtol=1

.control
save v(out) i(vvdd)
tran 0.5u 4m 0 0.5u uic
linearize v(out)
wrdata thd_out.dat v(out)
echo "done = 1"
.endc
.end
