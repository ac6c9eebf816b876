# HEILA

HEILA is a trimmed gm-C low-pass filter hard macro on IHP SG13G2. It is a second-order
Butterworth filter at 10 kHz that averages a buck converter's sensed inductor current ahead
of the housekeeping ADC. Three bulk-driven transconductors form a Tow-Thomas biquad on MIM
capacitors. Each transconductor is a pair of sg13_lv PMOS devices with the signal on their
separate n-wells and the gates at a bias, which gives an input range of 0.3 V to vdd - 0.3 V
and a small transconductance that places the pole without a large capacitor. A constant-gm
bias with a 4-bit cutoff trim, a 6-bit offset DAC and a Miller follower into the ADC's 2 pF
complete the macro. Each die is trimmed once on the tester, by the Python procedure in
`heila/trim.py`.

```
                os[5:0]                           fc[3:0]
                   |                                 |
              +---------+        ib_dac        +-----------+
              |   DAC   |<---------------------|   bias    |---> tail currents, vgp1..3, vgpb, rdy
              +---------+                      +-----------+
                trp trn
                   v
 source -[10k]- in -[RC]->(+ gm1 -)--> n1 -->(+ gm2 -)--> nf -->(+ buffer -)--> out -[500]- 2 pF ADC
                          ^       |  ^         ^     |  |        ^        |
                          |      C1  |         |    C2  |        +--------+  follower
                          |          +-(- gm3 +)        |
                          +------------------+----------+  nf to gm1-, gm2-, gm3+
```

## Results

Every figure below is from the schematic (the four blocks as hand-written or typed-out
SPICE, with estimated wire loads, no layout yet), made by `signoff run signoff/heila.toml`
with its benches, on 2026-12-25. "tt" is 1.2 V and 27 C. Rows still open are listed, with
their reasons, in `signoff/pending`.

| figure | tt | worst over tt, ss_cold, ff_hot | limit | status |
|---|---|---|---|---|
| cutoff after trim (cutoff bench) | 9.95 kHz, 0.53 % off | 11.1 % (ff_hot, 85 C, 1.32 V) | 3 % at tt, 12 % | met |
| cutoff with in at vdd - 0.3 V after trim | 3.8 % | 41.5 % (ss_cold) | 12 % | open |
| trimmed gain at 5 kHz, from -0.263 dB | 0.03 dB | 0.14 dB (ff_hot) | 0.15 dB | met |
| largest cutoff trim step (trimstep) | 3.21 % | 3.21 % | 5 % | met |
| attenuation at 1 MHz (ac) | 59.9 dB | 51.8 dB (ff_hot) | 55 dB | open |
| input noise, 10 Hz to 10 kHz (noise) | 159 uV, 169 uV at 85 C | | 250 uV | met |
| end-point DC gain, 20 mismatch samples (dcgain) | 0.9997 | 0.9934 to 1.0066 | 0.98 to 1.02 | met |
| largest V_SW over the input range (dcgain) | 206 mV | 318 mV (ss_cold) | 400 mV | met |
| supply power, worst trim code (power) | 10.1 uW | | 50 uW | met |
| 1 kHz gain from power-up (tran) | -0.004 dB | | +/- 0.2 dB | met |
| 100 kHz attenuation, untrimmed (tran) | 43.3 dB | 43.3 dB | 30 dB | met |
| buffer phase margin into 500 Ohm and 2 pF (buffer) | 72.1 deg | 69.3 deg (ff_hot) | 60 deg | met |
| start-up settling after a 1 us ramp (startup) | 26 us | 35 us (ss_cold) | 500 us | met |
| largest V_SW during power-up (startup) | 227 mV | 761 mV (ss_cold) | 400 mV | open |
| offset after trim, 20 mismatch samples (offset) | | 7.85 mV, one run of 240 failed | 1.5 mV | open |
| untrimmed offset, mean + 3 sigma of the DAC range (offset) | | about 260 % | 75 % | open |
| THD, 400 mVpp at 1 kHz (thd, stretch) | -61.8 dBc | | -50 dBc | met |
| average shift under 400 mVpp 1 MHz ripple (ripple) | 0.10 mV | 0.27 mV (ff_hot) | 0.3 mV | met |
| largest V_SW under 1 us full-range steps (steps) | 534 mV | 711 mV (ss_cold) | 400 mV | open |
| gm cell DC gain at 0.6 V (gm block bench) | 85.2 dB | 77.8 dB (ff_hot) | 64 dB | met |
| buffer DC gain (buf block bench) | 79.6 dB | 75.8 dB (ff_hot) | 66 dB | met |
| model cutoff against transistors | | | 3 % | not built |

The AC response at tt with mid codes, from the ac bench:

![AC response](doc/img/ac_response.png)

`.ci/run` took 2986 s (50 minutes) on 8 cores in a fresh clone, most of it in the 252
offset runs, each of which repeats the production trim. CI aims at 30 minutes and does not
meet that yet.

## Commands

You need the machine's own tools on the PATH: ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` that ends
in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables and runs the filter's benches at tt, printing the figures as a table and writing `build/report/ac_response.png` |
| `make check` | runs the unit tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages of `requirements.txt` and runs `make check`, then
prints `signoff/pending`. The datasheet is `doc/datasheet.md`, the design review
`doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block and the filter level; heila_gm and heila_dac are typed out by the generators beside them, the others are hand-written |
| `tb/` | plain ngspice benches of the filter; `tb/blocks/` holds the block benches |
| `heila/` | gm/ID tables, the trim procedure, its ngspice back end and the benches' measurements |
| `signoff/` | the locked limits, the project's configuration and the list of open items |
| `tests/` | unit tests of the trim, the measurements, the gm/ID tables and the generators |
| `doc/` | the datasheet, the design review and the design failures |
