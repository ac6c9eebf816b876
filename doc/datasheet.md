# HEILA datasheet

HEILA is a second-order Butterworth low-pass filter at 10 kHz for the load-current
telemetry channel of a power-management chip on IHP SG13G2. It averages the sensed
inductor current of a buck converter and drives the housekeeping ADC's 2 pF sampling
capacitor. You trim each die once on the tester, at 27 C and 1.2 V, with the procedure in
`heila/trim.py`.

## Pins

| pin | kind | range | notes |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | substrate |
| in | analog input | 0.3 V to vdd - 0.3 V | from a source of 10 kOhm |
| out | analog output | 0.3 V to vdd - 0.3 V | into 500 Ohm and 2 pF |
| fc3..fc0 | static digital | 0 or vdd | cutoff code, 8 is mid-scale, higher is faster |
| os5..os0 | static digital | 0 or vdd | offset code, 32 is mid-scale, higher raises out |

## Operation

Three bulk-driven transconductors form a Tow-Thomas biquad. gm1 integrates the difference
between the input and nf onto C1 (node n1), gm2 integrates n1 onto C2 (node nf), and gm3
damps n1. With gm1 = gm2 = gm and equal node capacitances C, the cutoff is gm/C. nf is the
filter's output inside the DC loop, and a two-stage Miller follower copies it to out, so
the ADC's sampling kicks never reach the integrators. A 150 kHz RC ahead of gm1's well
keeps the converter's 1 MHz ripple out of the bulk-driven pair.

Each transconductor is a pair of sg13_lv PMOS devices, each in its own n-well, with the
signal on the wells. The gates of each pair come from a quarter-size replica whose well is
on nf and whose source is held about 0.2 V above nf by a source follower, so every pair
sits at the same source-well bias, and so at the same transconductance, whatever the
input level. Each gate net has its own 2 pF of decoupling.

The bias is a beta multiplier in weak inversion on an rppd resistor. The cutoff code
shorts binary segments of that resistor, which moves every bias current, and with it
every transconductance, by 2.4 to 3.7 % a step. The offset DAC steers 64 units of about
0.1 nA between the two folding nodes of gm1. Code 32 puts equal current on both sides.

At power-up the bias holds the gate nets at vss until its core has settled, then releases
them, and rdy rises about 100 us after the supply. While rdy is low, transmission gates
hold n1 and nf at in, so no well starts outside its range.

## Trim procedure

Drive in at 0.6 V and set fc to 8. Binary-search os from 32 on the sign of out - in, then
keep whichever of the two codes either side of the sign change gives the smaller
|out - in|. Then binary-search fc for the code whose gain at 10 kHz, against 100 Hz, is
nearest -3.01 dB, again comparing the last two codes. The procedure reports a failure, and
no code, when a search ends on a rail code or the offset left exceeds one code step.

Implement `heila.trim.Tester` for your tester (three calls: set the codes, read out - in,
read a tone's gain) and call `heila.trim.trim(tester)`. `heila/tester.py` is the ngspice
implementation that the benches use.

## Characteristics

The figures are from the schematic (no layout yet), made by `signoff run
signoff/heila.toml` on 2026-12-25, at tt (1.2 V, 27 C) unless a corner is named. The
README's table gives the worst case over the three corners and the rows still open.

| parameter | conditions | value |
|---|---|---|
| cutoff, untrimmed | mid codes (fc 8, os 32) | 10.46 kHz |
| cutoff after trim | trimmed at 27 C, 1.2 V, in 0.6 V | 9.95 kHz (fc 6, os 33) |
| cutoff step | between adjacent fc codes | 3.2 % at most |
| gain at 5 kHz after trim | Butterworth value -0.263 dB | -0.231 dB |
| attenuation at 1 MHz | mid codes | 59.9 dB |
| attenuation at 100 kHz | 100 mV tone, untrimmed | 43.3 dB |
| DC gain | 0.3 V to 0.9 V end points | 0.9997 |
| input-referred noise | 10 Hz to 10 kHz, .noise | 159 uVrms (169 uVrms at 85 C) |
| THD | 400 mVpp at 1 kHz | -61.8 dBc |
| offset after trim | no mismatch | 0.10 mV |
| offset code step | one os code | 0.24 mV |
| supply current | mid codes | 6.7 uA |
| supply power | worst fc code | 10.1 uW |
| power-up | 1 us ramp, rdy after the ramp | 98 us |
| settling after power-up | out within 1 % | 26 us after the ramp |
| buffer phase margin | 500 Ohm and 2 pF | 72 deg |

Between 60 kHz and 300 kHz the response shows a notch near 80 kHz and a floor near -40 dB.
The floor is the gate-bulk path from in through gm1's gate net into nf, which the ac bench
prints as vgp1_coupling_db (-29 dB at 1 MHz). Above 300 kHz the response falls again.
Offset over mismatch is not yet within the specification, see `signoff/pending`.

![AC response](img/ac_response.png)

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

No layout exists yet. Summed from the schematic, the MIM capacitors take 23,900 um2
(C1 and C2 15,900 um2, gate-net decoupling 5,300 um2, prefilter, timers and Miller
capacitor the rest) and the transistor gates 16,100 um2 (the three gm cells 10,300 um2).
The macro's area will be set by the drawn core and is reported with it.
