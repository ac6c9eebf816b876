* HEILA between its source and the ADC
.include spice/heila_filter.spice
.param os=32 fc=8

* 10 kOhm source and the ADC's sampling capacitor
rsrc src in 10k
xdut vdd 0 in out fc3 fc2 fc1 fc0 os5 os4 os3 os2 os1 os0 heila_filter
radc out adc 500
xcadc adc 0 cap_cmim w=36.5u l=36.5u

* code pins from the supply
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
