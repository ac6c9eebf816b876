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
without them), made by `signoff run signoff/heila.toml` in the CI run of 2026-12-25
recorded below. "tt" is 1.2 V and 27 C, ss_cold 1.08 V and -40 C, ff_hot 1.32 V and 85 C.
A range is over the row's conditions (ramps, supply and temperature) or its 20 mismatch
samples. Rows that miss, or give no value somewhere, are listed with their reasons in
`signoff/pending`. The drawn core's own rows follow the table.

| row | tt | ss_cold | ff_hot | unit | status |
|---|---|---|---|---|---|
| offset_trimmed | | | | | open, no value in some runs |
| offset_trim_range | | | | | open, no value in some runs |
| cutoff_typical | 0.203 |  |  | % | met |
| cutoff_corners | | | | | open, no value in some runs |
| cutoff_trim_step | 3.553 | 3.51 | 3.508 | % | met |
| attenuation_1mhz | 83.22 | 92.34 | 75.3 | dB | met |
| noise | 117.7 to 122.6 |  |  | uV | met |
| dc_gain | 0.9995 to 1 | 0.9949 to 1.002 | 0.9959 to 0.9982 | V/V | met |
| input_range_junction | 206.8 | 317.2 | 93.91 | mV | met |
| power | 10.01 |  |  | uW | met |
| function_typical | 0.0037 |  |  | dB | met |
| function_corners | 38.34 | 39.23 | 33.39 | dB | met |
| buffer_phase_margin | 71.72 | 77.67 | 67.1 | deg | met |
| startup_settle | 0 to 281 | 8.71 to 320 | 0 to 204.3 | us | met |
| startup_junction | 230.5 to 571.7 | 588.3 to 596.8 | 146.8 to 424.6 | mV | open |
| model_cutoff | | | | | open |
| cutoff_low | 0.735 | 4.112 | 5.331 | % | met |
| cutoff_high | 5.049 | 53.97 | 2.415 | % | open |
| butterworth_5k | 0.0421 | 0.2451 | 0.2324 | dB | open |
| offset_drift | | | | | open, no value in some runs |
| stopband | -50.74 | -57.74 | -42.83 | dB | open |
| offset_tracking | 0.0047 to 1.59 |  |  | mV | open |
| ripple_shift | 0.0459 | 0.0197 | 0.1682 | mV | met |
| step_junction | 360.9 | 438.9 | 270.7 | mV | open |
| step_settle_fall | 259.5 | 297.3 | 263.7 | us | met |
| step_settle_rise | 194.5 | 242.6 | 199.8 | us | met |
| startup_settle_high | 0 to 26.7 | 118.9 to 226.5 | 0 to 154.5 | us | met |
| startup_junction_high | 197.9 to 295.2 | 278.5 to 301 | 172.6 to 297.6 | mV | met |
| gm_gain | 85.29 | 85.1 | 74.99 | dB | met |
| gm_cascode_pm | 66.78 | 65.33 | 72.75 | deg | met |
| buffer_gain | 90 | 90.37 | 88.79 | dB | met |
| bias_inversion | 0.03376 | 0.03691 | 0.0302 |  | met |
| dac_monotonic | 0.0004527 | 0.0005219 | 0.0005629 | LSB | met |
| cutoff_trim_found | 0 | 0 | 1 |  | open |
| buffer_phase_margin_low | 71.93 | 79.56 | 65.95 | deg | met |
| buffer_phase_margin_high | 73.27 | 80.69 | 67.24 | deg | met |
| thd (stretch) | -59.73 |  |  | dBc | printed |

The three offset rows give no value in 12 of their 240 runs, all at ss_cold, 85 C and
1.08 V, so their figures come from the other runs' outputs: the trimmed offset's worst is
1.61 mV at tt, 3.17 mV at ss_cold and 2.57 mV at ff_hot, and the raw offset's mean +/- 3
sigma spans -69 to 65 %, -76 to 89 % and -74 to 61 % of the DAC's half range. offset_drift
(mismatch off) is 0.54 mV at tt, 2.39 mV at ss_cold and 0.61 mV at ff_hot, all at 85 C.

The drawn core, from `signoff run signoff/heila_core.toml` (extracted, C only): DRC clean
and an LVS match for both cells, the gm cell's DC gain at 0.6 V 75.5 to 85.3 dB and the
DAC's largest step error 0.005 LSB, in the same CI run. heila_gm covers 57,500 um2 and
heila_dac 12,819 um2.

![drawn gm cell](doc/plots/layout_heila_gm.png)

The trimmed response at each corner, relative to its 10 Hz gain, from the cutoff bench's
runs at each corner's own supply and temperature in the same sign-off run
(`python3 -m heila.report --plot tt ss_cold ff_hot`, or `make plots`):

![AC response](doc/img/ac_response.png)

## Run times

`.ci/run` took 47 minutes (2839 s) of wall time and 20824 s of CPU time on 8 cores in a fresh clone with an empty HOME on 2026-12-25, and ended with exit 0: `signoff run` gave SIGNOFF OPEN on heila.toml (every failure in `signoff/pending`) and SIGNOFF PASS on heila_core.toml. CI aims at 25 minutes and about 10,000 CPU seconds and does not meet either yet. The offset bench's 252 runs of the whole production trim take most of it.

An offset run, which powers up one die, runs the whole production trim in one ngspice
session and reads the offset at the row's conditions, takes 36 to 43 s on one core
(`signoff sim signoff/heila.toml offset --corner tt --samples 0`). Each code change
still expands the netlist again, so the 15 s that the design review asks for is not met
(`doc/failures/tester-code-change.rst`). `make` took 4 minutes 12 s on 8 cores shared
with other work, most of it in the start-up bench's 1 ms ramps.

## Commands

You need the machine's own tools on the PATH: ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout, Magic and netgen, and `signoff`, the project's sign-off command. Only
a `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
every failure listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt`, then runs the filter's benches at tt side by side and prints their figures as a table (`build/report/figures_tt.md`) |
| `make check` | builds the gm/ID tables and the drawn core, runs the unit tests and `signoff run` on every configuration in `signoff/` |

These make targets are run by hand and their results are recorded in the documents:

| command | what it does |
|---|---|
| `make layout` | writes `build/layout/heila_gm.gds` and `heila_dac.gds`, measures LU.b and the wide-metal spaces on them, and draws `doc/plots/` |
| `make plots` | runs the cutoff bench at every corner and draws `build/report/ac_response.png` with the specification's mask |
| `make adc` | runs the ADC sampling transient of `tb/adc.toml` at tt, ss_cold and ff_hot |
| `make crossings` | runs each block's shortest bench at the crossings of `tb/crossings.toml` (`doc/crossings.rst`) |

`.ci/run` installs the Python packages and runs `make check`, then prints
`signoff/pending`. The datasheet is `doc/datasheet.md`, the drawn core is described in
`doc/layout.md`, the design review is `doc/design_review.rst`, and each design failure met
so far has a note in `doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block and the filter level; heila_gm and heila_dac are typed out by the generators beside them, the others are hand-written |
| `layout/` | one gdstk script a drawn cell, the kit's PCells, the two rules measured by the project, the pictures |
| `tb/` | plain ngspice benches of the filter; `tb/blocks/` holds the block benches, `tb/adc.toml` and `tb/crossings.toml` the configurations run outside CI |
| `heila/` | gm/ID tables, the trim procedure, its ngspice back end, the loop-gain measurement and the benches' measurements |
| `signoff/` | the locked limits, the project's configurations and the list of open items |
| `tests/` | unit tests with their own cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the drawn core, the design review, the crossings and the design failures |
