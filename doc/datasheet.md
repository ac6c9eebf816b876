# HEILA datasheet

HEILA is a second-order Butterworth low-pass filter at 10 kHz for the load-current
telemetry channel of a power-management chip on IHP SG13G2. It averages the sensed
inductor current of a buck converter and drives the housekeeping ADC's 2 pF sampling
capacitor. You trim each die once on the tester, at 27 C and 1.2 V, with the procedure in
`heila/trim.py`.

## Pins

| pin | kind | range | notes |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | must fall to 0 over 100 us or more |
| vss | ground | 0 V | substrate |
| in | analog input | 0.3 V to vdd - 0.3 V | from a source of 10 kOhm, steady for the offset figures |
| out | analog output | 0.3 V to vdd - 0.3 V | into 500 Ohm and 2 pF |
| fc3..fc0 | static digital | 0 or vdd | cutoff code, 8 is mid-scale, higher is faster |
| os5..os0 | static digital | 0 or vdd | offset code, 32 is mid-scale, higher raises out |

## Operation

Three bulk-driven transconductors form a Tow-Thomas biquad. gm1 integrates the difference
between the input and nf onto C1 (node n1), gm2 integrates n1 onto C2 (node nf), and gm3
damps n1. With gm1 = gm2 = gm and equal node capacitances C, the cutoff is gm/C. nf is the
filter's output inside the DC loop, and a two-stage Miller follower copies it to out, so
the ADC's sampling kicks never reach the integrators. A 105 kHz RC ahead of gm1's well (490 kOhm into
1.3 pF of MIM and the well's 1.75 pF) keeps the converter's 1 MHz ripple out of the
bulk-driven pair on the schematic. With the drawn gm cells and DAC, the ripple that still
reaches the pair moves the average of out by more than ripple_shift's 0.3 mV at tt.

Each transconductor is a pair of sg13_lv PMOS devices, each in its own n-well, with the
signal on the wells. The gates of each pair come from a quarter-size replica whose well is
on nf and whose source is held about 0.2 V above nf by a source follower, so every pair
sits at the same source-well bias, and so at the same transconductance, whatever the
input level. gm1's two gates sit on separate nets, each fed through 490 kOhm and
decoupled by 2 pF, and a comparator of the in well against nf pulls both down while in
falls fast.

The bias is a beta multiplier in weak inversion on an rppd resistor. The cutoff code
shorts binary segments of that resistor, which moves every bias current, and with it
every transconductance, by at most 3.6 % a step. The offset DAC steers 64 units of about
0.1 nA between the two folding nodes of gm1. Code 32 puts equal current on both sides.

At power-up the bias holds the gate nets at vss until its core has settled, then releases
them, and rdy rises about 100 us after the supply. While rdy is low, transmission gates
hold n1 and nf at in, so no well starts outside its range.

## Trim procedure

You trim each die once, at 27 C and 1.2 V with in held at 0.6 V. With fc at 8, the offset
code is searched from 32 on the sign of out - in, and the code beside the crossing with the
smaller |out - in| is kept. At that offset code the cutoff code is searched for the 10 kHz
gain, against 100 Hz, nearest -3.01 dB. A search may end on a rail code (os 0 or 63, fc 0
or 15) when the reading there is within half a code step of its target, and the cutoff
search also when the gain there puts the cutoff within 3 % of 10 kHz. The die fails, and no
code is given, when a search ends on a rail code farther out, when out - in does not rise
with the offset code, or when the offset left exceeds one code step.

Your tester program runs `python3 -m heila.trim --log FILE` and answers its requests a line
each (`set os=N fc=M`, `read offset`, `read gain 10000`). The script logs every reading
with its codes and ends with `result os=N fc=M` or `fail REASON`. The protocol, the exit
codes, the log and a simulated die for checking your tester program are described in
`doc/trim.md`. The sign-off benches run the same search through an ngspice back end
(`heila/tester.py`), so a die trimmed on the tester gets the codes that the simulations
assume.

Note that the script cannot tell a gain reading that is off by a factor of 2 from a die
whose cutoff is off. Check your tester's gain reading on a known response before you trim.

## Operating conditions

The offset figures are for a steady input. On the drawn core, content on in between
10 kHz and 1 MHz, such as a 100 kHz tone of 200 mVpp, shifts the average of out by more
than the 1.5 mV offset limit. A converter that switches or bursts in that band, which is
ordinary at light load, shows such a shift.

vdd must fall to 0 over 100 us or more. A faster fall, such as one in 10 us, forward-biases
the buffer pair's out-side source-well junction beyond 0.4 V at the cold corners, because
out falls ahead of the supply while the pair's common source stays up on the nf-side well.
The power-up rows ramp the supply up only.

## Characteristics

Every figure below is from the CI run of commit 5bca6b2 on 2026-12-26 (`signoff run
signoff/heila.toml` and `signoff run signoff/heila_core.toml`). "schematic" is the four blocks
as SPICE with estimated wire loads on the bias and the buffer. "layout" is the drawn gm
cell and DAC, extracted with their capacitances, beside the bias and buffer schematics.
tt is 1.2 V and 27 C, ss_cold 1.08 V and -40 C with slow passives, ff_hot 1.32 V and 85 C
with fast passives. A range is over the row's supplies, temperatures, ramps or 20 mismatch
samples. Rows marked open miss their limit somewhere and are listed in `signoff/pending`
with their attempts.

| row | limit | tt | ss_cold | ff_hot | unit | from | status |
|---|---|---|---|---|---|---|---|
| offset_trimmed | at most 1.5 | 0.0098 to 1.567 | 0.01 to 2.884 | 0.0345 to 2.05 | mV | schematic | open |
| offset_trim_range | -75 to 75 | -69.25 to 92.16 | -70.11 to 94.4 | -69.98 to 88.85 | % | schematic | open |
| cutoff_typical | at most 3 | 0.931 |  |  | % | schematic | met |
| cutoff_corners | at most 12 | 1.452 to 4.453 | 0.94 to 7.391 | 1.471 to 3.834 | % | schematic | met |
| cutoff_trim_step | at most 5 | 3.547 | 3.509 | 3.455 | % | schematic | met |
| attenuation_1mhz | at least 55 | 83.22 | 92.37 | 75.49 | dB | schematic | met |
| noise | at most 250 | 116.5 to 121.5 |  |  | uV | schematic | met |
| dc_gain | 0.98 to 1.02 | 0.9996 to 1 | 0.9978 to 1.003 | 0.9955 to 0.9983 | V/V | schematic | met |
| input_range_junction | at most 400 | 206.8 | 317.5 | 93.91 | mV | schematic | met |
| power | at most 50 | 10.27 |  |  | uW | schematic | met |
| function_typical | -0.2 to 0.2 | -0.0087 |  |  | dB | schematic | met |
| function_corners | at least 30 | 37.98 | 38.41 | 34.13 | dB | schematic | met |
| buffer_phase_margin | at least 60 | 71.72 | 77.67 | 67.1 | deg | schematic | met |
| startup_settle | at most 500 | 0 to 36.67 | 0 to 49.66 | 0 to 37.14 | us | schematic | met |
| startup_junction | at most 400 | 206.9 to 221.6 | 317.5 | 145.4 to 156.7 | mV | schematic | met |
| model_cutoff | at most 3 | 1.543 | 1.494 | 1.559 | % | schematic | met |
| thd | at most -50 | -59.77 |  |  | dBc | schematic | met |
| cutoff_low | at most 12 | 1.489 | 6.208 | 4.139 | % | schematic | met |
| cutoff_high | at most 12 | 4.401 | 54.8 | 1.322 | % | schematic | open |
| butterworth_5k | at most 0.15 | 0.0494 | 0.2672 | 0.2097 | dB | schematic | open |
| offset_drift | at most 0.2 | 0.0044 to 0.5427 | 0.0577 to 2.374 | 0.0145 to 0.6107 | mV | schematic | open |
| stopband | at most -50 | -50.69 | -57.66 | -42.93 | dB | schematic | open |
| offset_tracking | at most 0.6 | 0.0003 to 1.669 |  |  | mV | schematic | open |
| ripple_shift | at most 0.3 | 0.0621 | 0.0084 | 0.2025 | mV | schematic | met on the schematic, fails with the drawn gm cells and DAC at tt |
| step_junction | at most 400 | 362.7 | 441.1 | 265.2 | mV | schematic | open |
| step_settle_fall | at most 500 | 271.5 | 310.2 | 238.9 | us | schematic | met |
| step_settle_rise | at most 500 | 205.1 | 255.7 | 204 | us | schematic | met |
| startup_settle_high | at most 500 | 0 to 189.8 | 35.89 to 243.9 | 0 to 165.3 | us | schematic | met |
| startup_junction_high | at most 400 | 197.9 to 206.6 | 278.4 to 278.6 | 145.9 to 172.4 | mV | schematic | met |
| gm_gain | at least 64 | 86.08 | 86.44 | 74.52 | dB | schematic | met |
| gm_cascode_pm | at least 60 | 65.5 | 64.24 | 72.25 | deg | schematic | met |
| buffer_gain | at least 66 | 90 | 90.37 | 88.79 | dB | schematic | met |
| bias_inversion | at most 0.1 | 0.03376 | 0.03691 | 0.0302 |  | schematic | met |
| dac_monotonic | at most 0.5 | 0.0004527 | 0.0005219 | 0.0005629 | LSB | schematic | met |
| cutoff_trim_found | at most 0 | 0 | 0 | 0 |  | schematic | met |
| model_trimmed_cutoff | at most 3 | 0.626 |  |  | % | schematic | met |
| buffer_phase_margin_low | at least 60 | 71.93 | 79.56 | 65.95 | deg | schematic | met |
| buffer_phase_margin_high | at least 60 | 73.27 | 80.69 | 67.24 | deg | schematic | met |

Every offset run gives its value. The trimmed offset is at most 1.57 mV at tt, 2.88 mV at
ss_cold and 2.05 mV at ff_hot, against 1.5 mV, each at 85 C. The untrimmed offset's mean
+/- 3 sigma spans -69 to 92 %, -70 to 94 % and -70 to 89 % of the DAC's half range,
against 75 %. Both rows are open.

The drawn core, extracted:

| row | limit | tt | ss_cold | ff_hot | unit | from | status |
|---|---|---|---|---|---|---|---|
| attenuation_1mhz_drawn | at least 55 | 83.83 | 93 | 75.92 | dB | layout | met |
| stopband_drawn | at most -50 | -49.24 | -55.87 | -41.88 | dB | layout | open |
| gm_dc_gain | at least 64 | 86.1 | 86.43 | 74.87 | dB | layout | met |
| dac_step_error | at most 0.5 | 0.003533 | 0.005012 | 0.003604 | LSB | layout | met |

The trimmed response at each corner at its own supply and temperature, relative to its
10 Hz gain, with the specification's mask (55 dB at 1 MHz, the 3 % band around 10 kHz):

![trimmed response](img/ac_response.png)

Above 200 kHz the response has a floor, -42.9 dB at ff_hot, set by the gate-bulk path from
in through gm1's in-side gate net, through the replica node vgp1, to the nf side. The
project's stopband rows ask for -50 dB and are open.

The input-referred noise density at tt and 27 C, mid codes:

![noise density](img/noise_density.png)

A power-up with a 1 us supply ramp and in at 0.3 V at tt. rdy rises 98 us after the supply,
and the largest forward source-well bias of any pair stays near 0.2 V, against the 0.4 V
the specification allows:

![power-up](img/powerup.png)

## Model and predicted yield

`heila/model.py` is the filter's error-and-noise model. It takes the biquad from gm1, gm2,
gm3, each cell's output conductance and the whole node capacitances of n1 and nf, which it
reads from the imaginary part of each node's admittance in the whole filter, less what the
cells' own well and gate currents explain. The raw offset is Vos1 + (gm3/gm1)(Vos2 + Vos3)
+ Vos_buf, each term drawn from its block's sigma, and the correction is I_DAC/gm_b1 a code.
The `model` bench of `signoff/heila.toml` makes the block runs at each corner, compares the
model's -3 dB frequency with the transistors' at mid codes, and trims 200 dice drawn with
a fixed seed through the same procedure as the tester.

The figures are the model's, from the bench run by `signoff sim signoff/heila.toml model`
on the schematic, each corner at its own supply and temperature:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB frequency, model against transistors, mid codes | 9.94 / 10.09 kHz | 7.86 / 7.98 kHz | 12.09 / 12.28 kHz |
| model_cutoff (limit 3 %) | 1.54 % | 1.49 % | 1.56 % |
| Q at mid codes | 0.657 | 0.581 | 0.712 |
| raw offset sigma | 1.16 mV | 1.23 mV | 1.12 mV |
| input-referred noise, model against transistors | 95.6 / 118.4 uV | 92.8 / 122.8 uV | 97.6 / 114.9 uV |
| dice trimmed, of 200 | 200 | 200 | 200 |
| largest trimmed offset | 0.11 mV | 0.79 mV | 0.73 mV |
| largest trimmed cutoff error (tt only) | 0.63 % | | |
| mean +/- 3 sigma of the raw offset, of the DAC half range | 52 % | 57 % | 48 % |

The model predicts a 100 % yield of every row it judges, but it judges the trimmed offset
at each corner's own supply and temperature only. The offset bench on the transistors,
which also moves each trimmed die to 85 C and to both supplies, finds up to 2.88 mV, so the
model's yield is optimistic and the offset rows stay open. Its noise reads 15 to 24 % below
the noise bench, and its raw-offset sigma of 1.16 mV at tt lies within the range that the
offset bench's 20 samples (1.42 mV) allow.

![offset over the model's dice](img/offset_dice.png)

## Driving the ADC

out is a follower outside the filter's DC loop, so the ADC's sampling kicks reach the
buffer and its out-side well but not the integrators. The figures below assume the ADC
conditions in the first table and come from the `adc` bench on the schematic (`make adc`),
which switches a kit MIM capacitor onto out through kit transmission gates and compares
out - in at the end of each track phase with the same bench whose capacitor stays on out.

| ADC condition | value |
|---|---|
| sampling capacitor | 2 pF, behind 500 Ohm with its switch |
| reset before each track phase | to vdd/2, 1 us |
| sample rate | 20 kS/s, track phase about 49 us |

| figure | tt | ss_cold | ff_hot | ss, -40 C, 1.32 V |
|---|---|---|---|---|
| largest source-well bias of the buffer pair, in at 0.3 V | 239 mV | 341 mV | 134 mV | 355 mV |
| the same, in at vdd - 0.3 V | 270 mV | 332 mV | 168 mV | 362 mV |
| largest step of out at the capacitor's arrival | 107 mV | 85 mV | 125 mV | 132 mV |
| change of out - in at the samples, against no ADC | 2.0 uV | 1.7 uV | 1.7 uV | 4.6 uV |

## Area

The gm cell and the offset DAC are drawn. Their areas are from `signoff run
signoff/heila_core.toml`. The bias, the buffer and the filter level are schematics, so their
areas are estimates: the gate area of their transistors times 6.4, the ratio of the drawn
gm cell's area to its own gate area, plus their MIM capacitors placed beside the devices.

| part | area (um2) | from |
|---|---|---|
| heila_gm, one cell | 61,649 | drawn |
| three gm cells | 184,947 | drawn |
| heila_dac | 12,819 | drawn |
| heila_bias | 27,600 | estimate (3,182 um2 of gates, 6,713 um2 of MIM) |
| heila_buf | 41,000 | estimate (5,992 um2 of gates, 2,664 um2 of MIM) |
| filter level (C1, C2, gate-net decoupling, prefilter) | 20,400 | estimate (19,241 um2 of MIM) |
| macro | about 287,000 | estimate |

