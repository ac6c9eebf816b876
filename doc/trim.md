# Production trim

Each HEILA die carries two trim codes on its pins: a 6-bit offset code (os, 0 to 63) for
the offset DAC and a 4-bit cutoff code (fc, 0 to 15) for the bias. You trim every die once
on the tester, at 27 C and 1.2 V with in held at 0.6 V, by running `python3 -m heila.trim`.
The script decides which codes to try and what to read. Your tester program only sets
codes and makes two kinds of reading, and it talks to the script in single text lines.
The search is the one the sign-off benches run through their ngspice tester, so a die
trimmed on the tester gets the codes that the simulations assume.

## Procedure

1. With fc at 8, the script reads out - in at os 32 and at a second code towards the sign
   change (16 or 48).
2. A line through the last two readings predicts the code where out - in crosses zero.
   The script reads that code and its neighbour on the crossing's side, and repeats until
   the crossing lies between two adjacent codes. A bisection step is taken whenever a
   pair of readings did not halve the bracket.
3. Of the two codes beside the crossing, the one with the smaller |out - in| is kept.
   Where the crossing lies beyond the range, the rail code (0 or 63) is the candidate.
4. At that os code, the same search runs on the gain at 10 kHz against 100 Hz, and the fc
   code whose gain is nearest -3.01 dB is kept, in the same way.
5. out - in is read once more at the final codes, and the codes are set on the die.

A reading that was already made at the same codes is never requested again. On the
simulated die below, a trim takes 6 to 9 readings.

A code step is the difference of the readings at a code and its neighbour. A rail code
(os 0 or 63, fc 0 or 15) is kept when its reading lies within half a step of the target,
which is as close as a code inside the range is kept. This holds wherever the target lies
between the rail code and its neighbour, nearer the rail. A cutoff rail code is also kept
when its gain puts the cutoff of a Butterworth response within 3 % of 10 kHz, which is a
gain from -2.761 to -3.283 dB at 10 kHz.

The die fails, and no codes are given, in any of these cases:

- the offset search ends on os 0 or 63 more than half a step from zero, so the DAC cannot
  reach the die's offset,
- the cutoff search ends on fc 0 or 15 more than half a step from -3.01 dB and with its
  gain outside -2.761 to -3.283 dB,
- out - in does not rise with the offset code, which is what a DAC of swapped sign gives,
- the offset left at the chosen code, or after the cutoff trim, exceeds one code step.

## Running the script

Start the script from the repository's top folder, or with that folder on `PYTHONPATH`:

```
python3 -m heila.trim --log LOGFILE [--die NAME]
```

The script writes its requests to its standard output, and your tester program answers
each one with one line on the script's standard input. Every line ends with a newline.
The last line the script writes is `result` or `fail`, and it expects no answer to it.
Progress goes to standard error and can be discarded.

| option | meaning |
|---|---|
| `--log LOGFILE` | file to which every reading and the outcome are appended, required |
| `--die NAME` | name written on the log's start line, for example the wafer and position |
| `--simulate SETTINGS` | trim a simulated die in place of the tester (see below) |

## Protocol

| request | answer | unit |
|---|---|---|
| `set os=N fc=M` | `ok` | none |
| `read offset` | `offset VALUE V` | volts, out - in with in at 0.6 V |
| `read gain F` | `gain VALUE dB` | dB, gain at F Hz minus the gain at 100 Hz |
| any request | `error REASON` | none |
| `result os=N fc=M` | no answer | the trimmed codes, already set on the die |
| `fail REASON` | no answer | the die is not trimmed |

F is written as a plain number in Hz, and the trim asks only for `read gain 10000`.
VALUE must be an ordinary decimal number, with an optional sign and exponent (`-1.2e-4`,
`0.00012`, `+3`). The unit must be exactly `V` or `dB` as shown, so an offset given in mV
is refused and not converted. The tone generator's level, the settling time and the
averaging of each reading are left to your tester program.

An answer of any other form ends the trim with `fail` and exit code 3. This includes an
empty line, a closed input, `nan` or `inf`, a value that overflows, a wrong quantity word,
a wrong unit, extra words, and `error`, whose reason is copied into the fail line. A `set`
must be answered with `ok` alone.

## Exit codes

| code | last line | meaning |
|---|---|---|
| 0 | `result os=N fc=M` | trimmed, the codes are set on the die |
| 1 | `fail REASON` | the die cannot be trimmed, reject it |
| 2 | `fail REASON` | wrong options, or the log cannot be opened, and nothing was asked of the tester |
| 3 | `fail REASON` | an answer was missing or unusable, or the script was stopped (SIGTERM or SIGINT), so the die was not judged and can be retested |
| 4 | `fail internal error: ...` | the script itself failed, with a traceback on standard error |

## Log

The log is opened for appending before the first request, so a retest adds its lines
below the earlier ones. Every line is written as soon as it is known, and a die that fails
keeps every reading up to the failure. A run writes:

| line | content |
|---|---|
| `start NAME` | one per run, with the `--die` name if given |
| `os=N fc=M REQUEST -> ANSWER` | one per reading, with the answer exactly as received |
| `set os=N fc=M -> ANSWER` | only for a set that was not answered `ok` |
| `result os=N fc=M after K readings, offset ... V, step ... V, gain ... dB` | trimmed |
| `fail REASON` | not trimmed, the same line as on standard output |

A missing answer is logged as `(no answer)`, a request that could not be sent as
`(not sent)`, and a request pending when the script was stopped as `(stopped)`. A run on the simulated die (`--die W01-X3Y4 --simulate "offset=-7.2
cutoff=9.6e3"`) writes:

```
start W01-X3Y4
os=32 fc=8 read offset -> offset -1.728000e-03 V
os=48 fc=8 read offset -> offset 2.112000e-03 V
os=39 fc=8 read offset -> offset -4.800000e-05 V
os=40 fc=8 read offset -> offset 1.920000e-04 V
os=39 fc=8 read gain 10000 -> gain -3.379334e+00 dB
os=39 fc=12 read gain 10000 -> gain -2.250506e+00 dB
os=39 fc=9 read gain 10000 -> gain -3.066426e+00 dB
os=39 fc=10 read gain 10000 -> gain -2.774058e+00 dB
os=39 fc=9 read offset -> offset -4.800000e-05 V
result os=39 fc=9 after 9 readings, offset -4.800000e-05 V, step 2.400000e-04 V, gain -3.0664 dB
```

## Simulated die

The simulated die in `heila/simulated.py` stands in for the tester and a die whose
answers are known. Its offset is the untrimmed offset plus the DAC's step per code away
from 32, and its gain is that of a second-order Butterworth response whose cutoff moves
by a fixed ratio per fc code. Give its settings as NAME=VALUE words:

```
mkdir -p build/trim
python3 -m heila.trim --log build/trim/sim.log --simulate "offset=0.49 cutoff=9e3"
```

| setting | meaning | default |
|---|---|---|
| `offset` | untrimmed out - in, in offset code steps | 0 |
| `step` | offset DAC step, V per code | 0.24e-3 |
| `sign` | direction of the DAC, 1 or -1 | 1 |
| `cutoff` | cutoff at fc 8, Hz | 10e3 |
| `ratio` | cutoff ratio from one fc code to the next | 1.035 |
| `gain_scale` | factor on every gain reading in dB | 1 |
| `gain_ratio` | factor on every gain reading as a voltage ratio | 1 |
| `fault` | `KIND@K` puts a bad answer in place of the K-th reading (K is 1 if left out) | none |

| fault kind | answer given |
|---|---|
| `missing` | none, the die closes its output |
| `empty` | an empty line |
| `text` | `offset overrange V` or `gain overrange dB` |
| `nan` | `offset nan V` or `gain nan dB` |
| `unit` | the same reading in mV, or as a ratio in V/V |
| `error` | `error no reading` |

`python3 -m heila.simulated SETTINGS` runs the same die on its own standard input and
output, so you can connect it to the script with two pipes as your tester program would
be. The known answers of the script against the simulated die, including each fault, run
with `python3 -m pytest -q tests/test_trim_script.py`.

## Reading errors the script cannot see

A gain reading with a wrong scale still gives a plausible value at every code. On a die
whose cutoff is 10 kHz at fc 8, gains read at twice their true value in dB lead to fc 14
and not to 8, and the script reports a trimmed die. A gain ratio read off by a factor of
2 either way moves the target out of the trim range, and the die fails on fc 0 or 15.
Check the tester's gain reading on a known response before a production run.
