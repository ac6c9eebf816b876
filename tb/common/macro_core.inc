* HEILA between its source and the ADC
.include spice/heila_filter.spice

* 10 kOhm source and the ADC's sampling capacitor
rsrc src in 10k
xdut vdd 0 in out fc3 fc2 fc1 fc0 os5 os4 os3 os2 os1 os0 heila_filter
radc out adc 500
xcadc adc 0 cap_cmim w=36.5u l=36.5u
