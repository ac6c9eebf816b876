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

RESULTS

## Commands

You need the machine's own tools on the PATH: ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` that ends
in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables and runs the filter's benches at tt, printing the figures as a table and writing `build/report/ac_response.png` |
| `make check` | runs the unit tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages of `requirements.txt` and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the filter level |
| `tb/` | plain ngspice benches of the filter; `tb/blocks/` holds the block benches |
| `heila/` | gm/ID tables, the trim procedure, its ngspice back end and the benches' measurements |
| `signoff/` | the locked limits, the project's configuration and the list of open items |
| `tests/` | unit tests of the trim and the measurements |
| `doc/` | the datasheet, the design review and the design failures |
