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
| cutoff_typical | 0.931 |  |  | % | met |
| cutoff_corners | 1.452 to 4.453 | 0.94 to 7.391 | 1.472 to 3.834 | % | open |
| cutoff_trim_step | 3.547 | 3.509 | 3.455 | % | met |
| attenuation_1mhz | 83.22 | 92.37 | 75.49 | dB | met |
| noise | 116.5 to 121.5 |  |  | uV | met |
| dc_gain | 0.9996 to 1 | 0.9978 to 1.003 | 0.9955 to 0.9983 | V/V | met |
| input_range_junction | 206.8 | 317.5 | 93.91 | mV | met |
| power | 10.3 |  |  | uW | met |
| function_typical | -0.0087 |  |  | dB | met |
| function_corners | 37.98 | 39.75 | 34.13 | dB | met |
| buffer_phase_margin | 71.72 | 77.67 | 67.1 | deg | met |
| startup_settle | 0 to 36.74 | 0 to 49.66 | 0 to 37.09 | us | met |
| startup_junction | 206.9 to 221.6 | 317.5 | 145.4 to 156.7 | mV | met |
| thd | -59.77 |  |  | dBc | met |
| cutoff_low | 1.487 | 6.208 | 4.139 | % | met |
| cutoff_high | 4.402 | 54.8 | 1.323 | % | open |
| butterworth_5k | 0.0494 | 0.2672 | 0.2097 | dB | open |
| offset_drift | 0.0042 to 0.5426 | 0.0574 to 2.375 | 0.0144 to 0.6108 | mV | open |
| stopband | -50.69 | -57.66 | -42.93 | dB | open |
| offset_tracking | 0.0002 to 1.669 |  |  | mV | open |
| ripple_shift | 0.0621 | 0.0074 | 0.2026 | mV | met |
| step_junction | 362.7 | 441 | 265.2 | mV | open |
| step_settle_fall | 271.3 | 310.1 | 238.9 | us | met |
| step_settle_rise | 204.9 | 255.9 | 203.9 | us | met |
| startup_settle_high | 0 to 189.6 | 38.11 to 243.8 | 0 to 165.2 | us | met |
| startup_junction_high | 197.9 to 206.6 | 278.5 to 278.6 | 145.9 to 172.6 | mV | met |
| gm_gain | 86.08 | 86.44 | 74.52 | dB | met |
| gm_cascode_pm | 65.5 | 64.24 | 72.25 | deg | met |
| buffer_gain | 90 | 90.37 | 88.79 | dB | met |
| bias_inversion | 0.03376 | 0.03691 | 0.0302 |  | met |
| dac_monotonic | 0.0004527 | 0.0005219 | 0.0005629 | LSB | met |
| cutoff_trim_found | 0 | 0 | 0 |  | open |
| buffer_phase_margin_low | 71.93 | 79.56 | 65.95 | deg | met |
| buffer_phase_margin_high | 73.27 | 80.69 | 67.24 | deg | met |

The three offset rows give no value in 12 of their 240 runs, all at ss_cold, 85 C and
1.08 V, so their figures come from the other runs' outputs: the trimmed offset's worst is
1.61 mV at tt, 3.17 mV at ss_cold and 2.57 mV at ff_hot, and the raw offset's mean +/- 3
sigma spans -69 to 65 %, -76 to 89 % and -74 to 61 % of the DAC's half range. offset_drift
(mismatch off) is 0.54 mV at tt, 2.39 mV at ss_cold and 0.61 mV at ff_hot, all at 85 C.

The drawn core, from `signoff run signoff/heila_core.toml` (extracted, C only) with the gm
cell's tail from its sink leg, run by hand on 2026-12-25 while the gm1 gate driver was in
the filter: DRC clean and an LVS match for both cells, the gm cell's DC gain at 0.6 V 74.9
to 86.4 dB and the DAC's largest step error 0.005 LSB. heila_gm covers 61,649 um2 and
heila_dac 12,819 um2. The whole filter's ac bench on the extracted cells of the final
netlist gives 75.9 dB at 1 MHz and a stopband of -41.9 dB at ff_hot (`signoff sim
signoff/heila_core.toml ac --corner ff_hot`), so stopband_drawn is open. The whole
configuration was not run again on the final netlist.

![drawn gm cell](doc/plots/layout_heila_gm.png)

The trimmed response at each corner, relative to its 10 Hz gain, from the cutoff bench's
runs at each corner's own supply and temperature in the same sign-off run
(`python3 -m heila.report --plot tt ss_cold ff_hot`, or `make plots`):

![AC response](doc/img/ac_response.png)

## Run times

The last whole `.ci/run`, on a fresh clone with `shared/` beside it and an empty HOME on
2026-12-25, took 54 minutes (3266 s) of wall time and 22,403 s of CPU time on 8 cores. It
ended with exit 2: `signoff run` gave SIGNOFF OPEN on the rows of heila.toml (every failure
in `signoff/pending`) but failed its planted-fault check, because the two-tone transient had
been shortened to 1.5 ms, over which the swapped gm1 wells no longer miss the passband
gain (`doc/failures/tran-window-fault.rst`). The transient is back at 2 ms, where the
faulted filter reads -59.6 dB; that fix was run alone, not in another whole `.ci/run`, and
heila_core.toml did not run in that CI because `make` stops at the first failure. The
figures above are from that run, with the function rows from the 1.5 ms transient. CI aims
at 25 minutes and about 10,000 CPU seconds and does not meet either: on a machine with two
cores it would take about three hours, over the 120 minutes that CI allows.

An offset run, which powers up one die, runs the whole production trim in one ngspice
session and reads the offset at the row's conditions. The trim's searches start from a
line through two readings, so a run changes codes 8 times at tt where it changed them 13
times. Four such runs at tt (`signoff sim signoff/heila.toml offset --corner tt --samples 0
-j 4`) took 41 s of CPU each on a machine shared with other simulations. The 300 us
power-up transient alone takes 13 s on an idle core and every code change expands the
netlist again in about 1 s, so the 15 s that the design review asks for is not met
(`doc/failures/tester-code-change.rst`).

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
