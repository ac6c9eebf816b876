"""Production trim of the HEILA filter"""

import argparse
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

OS_BITS = 6
FC_BITS = 4
OS_MID = 1 << (OS_BITS - 1)
FC_MID = 1 << (FC_BITS - 1)
OS_MAX = (1 << OS_BITS) - 1
FC_MAX = (1 << FC_BITS) - 1
TARGET_DB = -10 * math.log10(2)
TONE_HZ = 10e3
REFERENCE_HZ = 100.0
CUTOFF_TOLERANCE = 0.03

EXIT_TRIMMED = 0
EXIT_REJECTED = 1
EXIT_USAGE = 2
EXIT_TESTER = 3
EXIT_INTERNAL = 4
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class TrimError(RuntimeError):
    """The die cannot be trimmed, or a reading is unusable."""

    def __init__(self, message, os_code=None, fc_code=None):
        super().__init__(message)
        self.os_code = os_code
        self.fc_code = fc_code


@dataclass
class TrimResult:
    os_code: int
    fc_code: int
    offset_v: float
    step_v: float
    gain_db: float
    readings: int


class Tester:
    """What the trim needs from a production tester; in is held at 0.6 V."""

    def set_codes(self, os_code, fc_code):
        raise NotImplementedError

    def offset(self):
        """out - in in volts."""
        raise NotImplementedError

    def gain_db(self, frequency):
        """Gain at a frequency, in dB against the same tone at REFERENCE_HZ."""
        raise NotImplementedError


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what}: unusable reading {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"{what}: unusable reading {value!r}")
    return float(value)


class _Counted:
    def __init__(self, tester):
        self.tester = tester
        self.readings = 0
        self.cache = {}

    def offset(self, os_code, fc_code):
        key = ("os", os_code, fc_code)
        if key not in self.cache:
            self.tester.set_codes(os_code, fc_code)
            self.cache[key] = _number(self.tester.offset(), f"offset at os={os_code}")
            self.readings += 1
        return self.cache[key]

    def gain(self, os_code, fc_code):
        key = ("fc", os_code, fc_code)
        if key not in self.cache:
            self.tester.set_codes(os_code, fc_code)
            self.cache[key] = _number(self.tester.gain_db(TONE_HZ), f"gain at fc={fc_code}")
            self.readings += 1
        return self.cache[key]


def secant_crossing(value, top, start, what):
    """Largest code whose value is below zero, for a value that rises with the code.

    A line through two readings lands within a code or two of the crossing on a near-linear
    trim, and the neighbour on the crossing's side closes the bracket. The two adjacent
    readings then give the local slope for the next line. One bisection follows any pair
    that did not halve the bracket.
    """
    below, above = -1, top + 1
    readings = []

    def read(code):
        nonlocal below, above
        reading = value(code)
        readings.append((code, reading))
        if reading < 0:
            below = max(below, code)
        else:
            above = min(above, code)
        return reading

    here = read(start)
    second = start // 2 if here >= 0 else start + (top + 1 - start) // 2
    if (read(second) - here) / (second - start) <= 0:
        raise TrimError(f"{what} does not rise with the code between {start} and {second}")

    # narrow the bracket to adjacent codes
    secant = True
    while above - below > 1:
        width = above - below
        (first, here), (second, there) = readings[-2:]
        if not (secant and there != here):
            read((below + above) // 2)
            secant = True
            continue
        guess = round(second - there * (second - first) / (there - here))
        guess = min(max(guess, below + 1), above - 1)
        neighbour = guess + 1 if read(guess) < 0 else guess - 1
        if below < neighbour < above:
            read(neighbour)
        secant = above - below <= width / 2
    return max(below, 0)


def search_offset(counted, fc_code):
    """Crossing of out - in through zero, then the better of the two codes beside it.

    A rail code is kept only within half a step of zero, as close as any code inside the range.
    """
    low = secant_crossing(lambda c: counted.offset(c, fc_code), OS_MAX, OS_MID, "offset")
    if low == 0 and counted.offset(0, fc_code) >= 0:
        candidates = [0]
    else:
        candidates = [low, min(low + 1, OS_MAX)]
    best = min(candidates, key=lambda c: abs(counted.offset(c, fc_code)))
    lower = min(best, OS_MAX - 1)
    step = counted.offset(lower + 1, fc_code) - counted.offset(lower, fc_code)
    if step <= 0:
        raise TrimError(f"offset does not rise with the code near {best} "
                        f"(step {step * 1e3:.3f} mV)", best, fc_code)
    residue = counted.offset(best, fc_code)
    if best in (0, OS_MAX) and abs(residue) > step / 2:
        raise TrimError(f"offset search ended on rail code {best}", best, fc_code)
    if abs(residue) > step:
        raise TrimError(f"offset {residue * 1e3:.3f} mV left at code {best}, more than one step",
                        best, fc_code)
    return best, residue, step


def butterworth_cutoff(gain_db):
    """Cutoff of a Butterworth pole pair whose gain at TONE_HZ is gain_db, or None if none has.

    (TONE_HZ / cutoff)^4 is 10^(-gain_db / 10) - 1, taken in logarithms so that a reading far
    down the slope does not overflow.
    """
    if gain_db >= 0:
        return None
    power = -gain_db / 10 * math.log(10)
    return TONE_HZ * math.exp(-(power + math.log(-math.expm1(-power))) / 4)


def search_cutoff(counted, os_code):
    """The code whose tone gain is nearest -3.01 dB.

    A rail code is kept within half a step of the target, or where its reading puts the cutoff
    within CUTOFF_TOLERANCE of TONE_HZ.
    """
    low = secant_crossing(lambda c: counted.gain(os_code, c) - TARGET_DB, FC_MAX, FC_MID,
                          "tone gain")
    candidates = [low, min(low + 1, FC_MAX)]
    best = min(candidates, key=lambda c: abs(counted.gain(os_code, c) - TARGET_DB))
    gain = counted.gain(os_code, best)
    if best in (0, FC_MAX):
        step = abs(gain - counted.gain(os_code, 1 if best == 0 else FC_MAX - 1))
        cutoff = butterworth_cutoff(gain)
        near = cutoff is not None and abs(cutoff / TONE_HZ - 1) <= CUTOFF_TOLERANCE
        if abs(gain - TARGET_DB) > step / 2 and not near:
            raise TrimError(f"cutoff search ended on rail code {best}", os_code, best)
    return best, gain


def trim(tester):
    """Offset at mid-scale cutoff, then cutoff, then a final offset check."""
    counted = _Counted(tester)
    os_code, _, step = search_offset(counted, FC_MID)
    fc_code, gain = search_cutoff(counted, os_code)
    final = counted.offset(os_code, fc_code)
    if abs(final) > step:
        raise TrimError(f"offset {final * 1e3:.3f} mV after the cutoff trim, more than one step",
                        os_code, fc_code)
    tester.set_codes(os_code, fc_code)
    return TrimResult(os_code, fc_code, final, step, gain, counted.readings)


class ProtocolError(TrimError):
    """The tester's answer is missing or unusable, so the die is not judged."""


def _codes_text(codes):
    return "os=? fc=?" if codes is None else f"os={codes[0]} fc={codes[1]}"


def _discard(stream):
    """Point a broken sys.stdout at the null device, or its unsent bytes fail the exit."""
    if stream is sys.stdout:
        null = os.open(os.devnull, os.O_WRONLY)
        os.dup2(null, stream.fileno())
        os.close(null)


class LineTester(Tester):
    """A production tester on the far side of the line protocol: one request, one answer."""

    def __init__(self, requests, answers, log, progress=None):
        self.requests, self.answers, self.log = requests, answers, log
        self.progress = progress
        self.codes = None

    def record(self, request, answer):
        """Log one exchange, a reading with the codes it was made at."""
        codes = "" if request.startswith("set ") else f"{_codes_text(self.codes)} "
        self.write(f"{codes}{request} -> {answer}")

    def write(self, line):
        self.log.write(line + "\n")
        self.log.flush()
        if self.progress:
            print(f"trim: {line}", file=self.progress, flush=True)

    def ask(self, request):
        """Send one request and return the answer line, or None at the end of the answers."""
        try:
            try:
                self.requests.write(request + "\n")
                self.requests.flush()
            except (OSError, ValueError) as error:
                _discard(self.requests)
                self.record(request, "(not sent)")
                raise ProtocolError(f"{request}: not sent, the tester closed its input ({error})",
                                    *(self.codes or (None, None))) from None
            answer = self.answers.readline()
        except KeyboardInterrupt:
            self.record(request, "(stopped)")
            raise
        return answer.strip() if answer else None

    def set_codes(self, os_code, fc_code):
        self.codes = (os_code, fc_code)
        request = f"set os={os_code} fc={fc_code}"
        answer = self.ask(request)
        if answer != "ok":
            self.record(request, "(no answer)" if answer is None else answer)
            raise ProtocolError(f"{request}: {'no answer' if answer is None else repr(answer)}, "
                                "expected 'ok'", os_code, fc_code)

    def offset(self):
        return self.reading("read offset", "offset", "V")

    def gain_db(self, frequency):
        return self.reading(f"read gain {frequency:g}", "gain", "dB")

    def reading(self, request, quantity, unit):
        answer = self.ask(request)
        self.record(request, "(no answer)" if answer is None else answer)
        what = f"{quantity} at {_codes_text(self.codes)}"
        codes = self.codes or (None, None)

        # check the answer word by word
        if answer is None:
            raise ProtocolError(f"{what}: no answer, the tester closed its output", *codes)
        words = answer.split()
        if not words:
            raise ProtocolError(f"{what}: empty answer", *codes)
        if words[0] == "error":
            raise ProtocolError(f"{what}: tester error: {' '.join(words[1:]) or 'no reason given'}",
                                *codes)
        if len(words) != 3 or words[0] != quantity:
            raise ProtocolError(f"{what}: answer {answer!r} is not '{quantity} VALUE {unit}'",
                                *codes)
        if words[2] != unit:
            raise ProtocolError(f"{what}: unit {words[2]!r}, expected {unit!r}", *codes)
        if not NUMBER.fullmatch(words[1]) or not math.isfinite(float(words[1])):
            raise ProtocolError(f"{what}: {words[1]!r} is not a finite number", *codes)
        return float(words[1])


class _Arguments(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"fail {message}", flush=True)
        sys.exit(EXIT_USAGE)


def _arguments():
    parser = _Arguments(prog="python3 -m heila.trim",
                        description="Trim one HEILA die over the tester's line protocol on "
                                    "stdin and stdout.")
    parser.add_argument("--log", required=True, type=Path,
                        help="file to which every reading and the result are appended")
    parser.add_argument("--die", default="", help="name written on the log's start line")
    parser.add_argument("--simulate", metavar="SETTINGS",
                        help="trim a simulated die instead, for example 'offset=0.49 cutoff=9.6e3'")
    return parser


def _simulated_peer(settings):
    """Start the simulated die as a separate process that answers the protocol on pipes."""
    root = str(Path(__file__).resolve().parent.parent)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        [root] + [p for p in environment.get("PYTHONPATH", "").split(os.pathsep) if p])
    return subprocess.Popen([sys.executable, "-m", "heila.simulated", *settings],
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True,
                            bufsize=1, env=environment)


def main(argv=None, requests=None, answers=None):
    """Trim one die and end with 'result os=.. fc=..' or 'fail REASON'; returns the exit code."""
    parser = _arguments()
    args = parser.parse_args(argv)
    requests = requests or sys.stdout
    answers = answers or sys.stdin
    outputs = [requests]

    # check the simulated die's settings and open the log before the first request
    if args.simulate is not None:
        from heila import simulated
        try:
            simulated.parse_settings(shlex.split(args.simulate))
        except ValueError as error:
            parser.error(f"--simulate: {error}")
    try:
        log = open(args.log, "a", encoding="utf-8")
    except OSError as error:
        print(f"fail log {args.log}: {error.strerror}", file=requests, flush=True)
        return EXIT_USAGE

    peer = None
    if args.simulate is not None:
        peer = _simulated_peer(shlex.split(args.simulate))
        requests, answers = peer.stdin, peer.stdout
        outputs = [requests, sys.stdout]

    with log:
        log.write(f"start {args.die}".rstrip() + "\n")
        log.flush()
        tester = LineTester(requests, answers, log, progress=sys.stderr)

        # run the same trim as the benches
        try:
            result = trim(tester)
            final = f"result os={result.os_code} fc={result.fc_code}"
            detail = (f"{final} after {result.readings} readings, offset {result.offset_v:.6e} V, "
                      f"step {result.step_v:.6e} V, gain {result.gain_db:.4f} dB")
            code = EXIT_TRIMMED
        except ProtocolError as error:
            final = detail = f"fail {error}"
            code = EXIT_TESTER
        except TrimError as error:
            final = detail = f"fail {error}"
            code = EXIT_REJECTED
        except KeyboardInterrupt as error:
            final = detail = f"fail stopped by {error.args[0] if error.args else 'an interrupt'}"
            code = EXIT_TESTER
        except Exception as error:
            traceback.print_exc()
            final = detail = f"fail internal error: {type(error).__name__}: {error}"
            code = EXIT_INTERNAL
        final = " ".join(final.split())
        log.write(" ".join(detail.split()) + "\n")

    # The tester may already have closed its end, and the log holds the line anyway
    for output in outputs:
        try:
            print(final, file=output, flush=True)
        except (OSError, ValueError):
            _discard(output)
    print(f"trim: {final}", file=sys.stderr, flush=True)
    if peer:
        for stream in (peer.stdin, peer.stdout):
            try:
                stream.close()
            except OSError:
                pass
        peer.wait()
    return code


def _stop(number, frame):
    raise KeyboardInterrupt(signal.Signals(number).name)


if __name__ == "__main__":
    # end with a fail line and exit code 3 when the tester program stops the script
    signal.signal(signal.SIGTERM, _stop)
    sys.exit(main())
