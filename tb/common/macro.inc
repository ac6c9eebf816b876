* HEILA with its code pins driven from the supply
.include tb/common/macro_core.inc
.param os=32 fc=8

* code pins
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
