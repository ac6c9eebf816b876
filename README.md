# HEILA

HEILA is a trimmed gm-C low-pass filter hard macro on IHP SG13G2. It is a second-order
Butterworth filter at 10 kHz that averages a buck converter's sensed inductor current ahead
of the housekeeping ADC. Three bulk-driven transconductors form a Tow-Thomas biquad on MIM
capacitors. Each transconductor is a pair of sg13_lv PMOS devices with the signal on their
separate n-wells and the gates at a bias, which gives an input range of 0.3 V to vdd - 0.3 V
and a small transconductance that places the pole without a large capacitor. A constant-gm
bias with a 4-bit cutoff trim, a 6-bit offset DAC and a Miller follower into the ADC's 2 pF
complete the macro. Each die is trimmed once on the tester by the Python procedure in
`heila/trim.py`, which the tester program runs as `python3 -m heila.trim` and answers
line by line (`doc/trim.md`).

```
                os[5:0]                           fc[3:0]
                   |                                 |
              +---------+        ib_dac        +-----------+
              |   DAC   |<---------------------|   bias    |---> tail currents, vgp1..3, vgpb, rdy
              +---------+                      +-----------+
                trp trn                              | vgp1 through 490 kOhm each
                   v                                 v
 source -[10k]- in -[RC]->(+ gm1 -)--> n1 -->(+ gm2 -)--> nf -->(+ buffer -)--> out -[500]- 2 pF ADC
                          ^       |  ^         ^     |  |        ^        |
                          |      C1  |         |    C2  |        +--------+  follower
                          |          +-(- gm3 +)        |
                          +------------------+----------+  nf to gm1-, gm2-, gm3+
```

gm1's two gates sit on separate, separately decoupled nets, so that the in well's
gate-bulk charge does not reach the nf well. A comparator of the in well against nf pulls
both gates down during a fast fall of the input. Each gm cell's tail is mirrored from its own sink leg, so that it
carries no current before its sinks do at power-up. The gm cell and the offset DAC are drawn
(`doc/layout.md`); the bias, the buffer and the filter level are schematics with estimated
wire loads.

## Results

Every figure below is from the schematic (the four blocks as hand-written or typed-out
SPICE, the bias and the buffer with estimated wire loads, the drawn gm cell and DAC
without them), except model_cutoff and model_trimmed_cutoff, which are the model's (its
-3 dB frequency against the schematic's, and its 200 trimmed dice), made by `signoff run signoff/heila.toml` in the CI run of 2026-12-26
recorded below, on commit 5bca6b2. "tt" is 1.2 V and 27 C, ss_cold 1.08 V and -40 C, ff_hot 1.32 V and 85 C.
A range is over the row's conditions (ramps, supply and temperature) or its 20 mismatch
samples. Rows that miss, or give no value somewhere, are listed with their reasons in
`signoff/pending`. The drawn core's own rows follow the table.

| row | tt | ss_cold | ff_hot | unit | status |
|---|---|---|---|---|---|
| offset_trimmed | 0.0098 to 1.567 | 0.01 to 2.884 | 0.0345 to 2.05 | mV | open |
| offset_trim_range | -69.25 to 92.16 | -70.11 to 94.4 | -69.98 to 88.85 | % | open |
| cutoff_typical | 0.931 |  |  | % | met |
| cutoff_corners | 1.452 to 4.453 | 0.94 to 7.391 | 1.471 to 3.834 | % | met |
| cutoff_trim_step | 3.547 | 3.509 | 3.455 | % | met |
| attenuation_1mhz | 83.22 | 92.37 | 75.49 | dB | met |
| noise | 116.5 to 121.5 |  |  | uV | met |
| dc_gain | 0.9996 to 1 | 0.9978 to 1.003 | 0.9955 to 0.9983 | V/V | met |
| input_range_junction | 206.8 | 317.5 | 93.91 | mV | met |
| power | 10.27 |  |  | uW | met |
| function_typical | -0.0087 |  |  | dB | met |
| function_corners | 37.98 | 38.41 | 34.13 | dB | met |
| buffer_phase_margin | 71.72 | 77.67 | 67.1 | deg | met |
| startup_settle | 0 to 36.67 | 0 to 49.66 | 0 to 37.14 | us | met |
| startup_junction | 206.9 to 221.6 | 317.5 | 145.4 to 156.7 | mV | met |
| model_cutoff | 1.543 | 1.494 | 1.559 | % | met |
| thd | -59.77 |  |  | dBc | met |
| cutoff_low | 1.489 | 6.208 | 4.139 | % | met |
| cutoff_high | 4.401 | 54.8 | 1.322 | % | open |
| butterworth_5k | 0.0494 | 0.2672 | 0.2097 | dB | open |
| offset_drift | 0.0044 to 0.5427 | 0.0577 to 2.374 | 0.0145 to 0.6107 | mV | open |
| stopband | -50.69 | -57.66 | -42.93 | dB | open |
| offset_tracking | 0.0003 to 1.669 |  |  | mV | open |
| ripple_shift | 0.0621 | 0.0084 | 0.2025 | mV | met on the schematic, fails with the drawn gm cells and DAC at tt |
| step_junction | 362.7 | 441.1 | 265.2 | mV | open |
| step_settle_fall | 271.5 | 310.2 | 238.9 | us | met |
| step_settle_rise | 205.1 | 255.7 | 204 | us | met |
| startup_settle_high | 0 to 189.8 | 35.89 to 243.9 | 0 to 165.3 | us | met |
| startup_junction_high | 197.9 to 206.6 | 278.4 to 278.6 | 145.9 to 172.4 | mV | met |
| gm_gain | 86.08 | 86.44 | 74.52 | dB | met |
| gm_cascode_pm | 65.5 | 64.24 | 72.25 | deg | met |
| buffer_gain | 90 | 90.37 | 88.79 | dB | met |
| bias_inversion | 0.03376 | 0.03691 | 0.0302 |  | met |
| dac_monotonic | 0.0004527 | 0.0005219 | 0.0005629 | LSB | met |
| cutoff_trim_found | 0 | 0 | 0 |  | met |
| model_trimmed_cutoff | 0.626 |  |  | % | met |
| buffer_phase_margin_low | 71.93 | 79.56 | 65.95 | deg | met |
| buffer_phase_margin_high | 73.27 | 80.69 | 67.24 | deg | met |

Every offset run gives its value since the supply level detector's sink was halved
(`doc/failures/bias-rdy-hot-low-supply.rst`). The trimmed offset's worst is 1.57 mV at tt,
2.88 mV at ss_cold and 2.05 mV at ff_hot against 1.5 mV, each at 85 C, and the raw
offset's mean +/- 3 sigma spans -69 to 92 %, -70 to 94 % and -70 to 89 % of the DAC's half
range against 75 %, each the widest of the four supply and temperature conditions.
offset_drift (mismatch off) is worst at 85 C. ripple_shift is the schematic's. With the drawn
gm cells and DAC extracted beside the bias and buffer schematics, the 1 MHz triangle moves
the average of out by more than the row's 0.3 mV at tt, while the ripple left at out still
meets attenuation_1mhz. The whole-filter benches run the schematic, so no sign-off row
sees this, and it is listed in `signoff/pending`.

The drawn core, from `signoff run signoff/heila_core.toml` in the same CI run (gm cell and
DAC extracted, C only, the bias and the buffer from their schematics): DRC clean and an LVS
match for both cells. heila_gm covers 61,649 um2 and heila_dac 12,819 um2.

| row | tt | ss_cold | ff_hot | unit | status |
|---|---|---|---|---|---|
| attenuation_1mhz_drawn | 83.83 | 93 | 75.92 | dB | met |
| stopband_drawn | -49.24 | -55.87 | -41.88 | dB | open |
| gm_dc_gain | 86.1 | 86.43 | 74.87 | dB | met |
| dac_step_error | 0.003533 | 0.005012 | 0.003604 | LSB | met |

![drawn gm cell](doc/plots/layout_heila_gm.png)

The trimmed response at each corner, relative to its 10 Hz gain, from the cutoff bench's
runs at each corner's own supply and temperature in the same sign-off run
(`make plots`):

![AC response](doc/img/ac_response.png)

## Run times

`make` on a fresh clone of commit 5bca6b2 with an empty HOME took 55 s of wall time and
203 s of CPU time. The last whole `.ci/run`, on commit 5bca6b2 in a fresh clone with a copy
of `shared/` beside it, an empty HOME and CI=true on 2026-12-26, passed: both
configurations ended SIGNOFF OPEN with every failure in `signoff/pending`, and their planted
faults failed their rows. It took 37 minutes (2201 s) of wall time and 15,157 s of CPU time
(14,971 s user, 186 s system) on 8 cores, which misses the 30 minutes and about 10,000 CPU
seconds that CI aims at. On two cores its CPU time alone is about 126 minutes, over the 120
minutes that CI allows (not run on two cores). The same work took 23 minutes and 9,288 CPU
seconds on commit f9f5a91 earlier that day, and `make` 35 s and 115 s, so the machine ran
1.6 to 1.8 times slower. The 252 offset runs take about 8,200 s of the total, and the three
two-tone transients about 1,200 s.

An offset run powers up one die, runs the whole production trim in one ngspice session and
reads the offset at the row's conditions. One run at tt (mismatch sample 1, -40 C and
1.08 V), run twice on an idle machine, took 23 and 26 s of CPU, where it took 36 s before:
13 s for the 300 us power-up transient (3498 Newton iterations at abstol 1e-14), 13 readings
of about 0.4 s, each a two-point DC sweep that releases the logic clamps, four AC readings,
and two netlist reloads, one after the power-up and one after the sweep to the row's supply
and temperature. Codes change without a reload. The 15 s that the design review asks for is
not met (`doc/failures/tester-code-change.rst`).

## Commands

You need the machine's own tools on the PATH: ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout, Magic and netgen, and `signoff`, the project's sign-off command. Only
a `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
every failure listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt`, then runs the filter's short benches at tt side by side (ac, dcgain, noise, power, buffer, trimstep; each powers the filter up first) and prints their figures as a table (`build/report/figures_tt.md`); the start-up and two-tone transients, about 6 minutes of CPU at tt, run in `make check` |
| `make check` | builds the gm/ID tables and the drawn core, runs the unit tests and `signoff run` on every configuration in `signoff/` |

These make targets are run by hand and their results are recorded in the documents:

| command | what it does |
|---|---|
| `make layout` | writes `build/layout/heila_gm.gds` and `heila_dac.gds`, measures LU.b and the wide-metal spaces on them, and draws `doc/plots/` |
| `make plots` | draws the datasheet's plots in `doc/img/` (trimmed response at each corner with the specification's mask, power-up, noise density) from the last `signoff run` of `make check` |
| `make adc` | runs the ADC sampling transient of `tb/adc.toml` at tt, ss_cold and ff_hot |
| `make crossings` | runs each block's shortest bench at the crossings of `tb/crossings.toml`, and the production trim at the two passive crossings (`doc/crossings.rst`) |

`.ci/run` installs the Python packages and runs `make check`, then prints
`signoff/pending`. `signoff run` also applies the planted faults of `tests/faults/` to a copy
and checks that each fails its row: gm1's wells swapped (function_typical), C1 at half its
value (model_trimmed_cutoff, through the model) and one DAC unit wired to the wrong branch
in the layout script (LVS of heila_core). The datasheet is `doc/datasheet.md`, the drawn core is described in
`doc/layout.md`, the design review is `doc/design_review.rst`, and each design failure met
so far has a note in `doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block and the filter level; heila_gm and heila_dac are typed out by the generators beside them, the others are hand-written |
| `layout/` | one gdstk script a drawn cell, the kit's PCells, the two rules measured by the project, the pictures |
| `tb/` | plain ngspice benches of the filter; `tb/blocks/` holds the block benches, `tb/adc.toml` and `tb/crossings.toml` the configurations run outside CI |
| `heila/` | gm/ID tables, the trim procedure and its command, a simulated die, the ngspice back end, the error-and-noise model and its block runs, the loop-gain measurement, the benches' measurements and the datasheet's plots |
| `signoff/` | the locked limits, the project's configurations and the list of open items |
| `tests/` | unit tests with their own cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the drawn core, the design review, the crossings and the design failures |
