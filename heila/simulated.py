"""Simulated die for the trim"""

import math
import sys
from dataclasses import dataclass

from heila import trim

STEP_V = 0.24e-3
CUTOFF_HZ = 10e3
RATIO = 1.035
FAULTS = ("missing", "empty", "text", "nan", "unit", "error")


class SimulatedDie(trim.Tester):
    """Offset linear in the os code, cutoff a Butterworth pole pair moved by a ratio per fc code.

    The untrimmed offset is given in code steps. gain_scale and gain_ratio model a tester
    that reads the gain wrongly, in dB or as a ratio.
    """

    def __init__(self, offset=0.0, step=STEP_V, sign=1, cutoff=CUTOFF_HZ, ratio=RATIO,
                 gain_scale=1.0, gain_ratio=1.0):
        self.raw_v = offset * step
        self.step = step
        self.sign = sign
        self.cutoff = cutoff
        self.ratio = ratio
        self.gain_scale = gain_scale
        self.gain_ratio = gain_ratio
        self.codes = (trim.OS_MID, trim.FC_MID)

    def set_codes(self, os_code, fc_code):
        if not (0 <= os_code <= trim.OS_MAX and 0 <= fc_code <= trim.FC_MAX):
            raise ValueError(f"codes out of range: os={os_code} fc={fc_code}")
        self.codes = (os_code, fc_code)

    def offset(self):
        return self.raw_v + self.sign * (self.codes[0] - trim.OS_MID) * self.step

    def response_db(self, frequency):
        corner = self.cutoff * self.ratio ** (self.codes[1] - trim.FC_MID)
        return -10 * math.log10(1 + (frequency / corner) ** 4)

    def gain_db(self, frequency):
        gain = self.response_db(frequency) - self.response_db(trim.REFERENCE_HZ)
        return self.gain_scale * gain + 20 * math.log10(self.gain_ratio)


@dataclass
class Fault:
    """A wrong answer in place of one reading, counted from 1."""

    kind: str
    reading: int = 1

    def answer(self, quantity, value, unit):
        if self.kind == "missing":
            return None
        if self.kind == "empty":
            return ""
        if self.kind == "text":
            return f"{quantity} overrange {unit}"
        if self.kind == "nan":
            return f"{quantity} nan {unit}"
        if self.kind == "error":
            return "error no reading"

        # give the same reading in the unit a careless tester might use
        if quantity == "offset":
            return f"offset {value * 1e3:.6e} mV"
        return f"gain {10 ** (value / 20):.6e} V/V"


FIELDS = {"offset": float, "step": float, "sign": int, "cutoff": float, "ratio": float,
          "gain_scale": float, "gain_ratio": float}


def parse_settings(words):
    """A die and its fault from words such as 'offset=0.49', 'sign=-1' and 'fault=nan@3'."""
    values, fault = {}, None
    for word in words:
        name, equals, text = word.partition("=")
        if not equals or not text:
            raise ValueError(f"setting {word!r} is not NAME=VALUE")
        if name == "fault":
            kind, _, reading = text.partition("@")
            if kind not in FAULTS:
                raise ValueError(f"fault {kind!r} is none of {', '.join(FAULTS)}")
            try:
                fault = Fault(kind, int(reading) if reading else 1)
            except ValueError:
                raise ValueError(f"fault reading {reading!r} is not a whole number") from None
            continue
        if name not in FIELDS:
            raise ValueError(f"unknown setting {name!r}, expected one of "
                             f"{', '.join(list(FIELDS) + ['fault'])}")
        try:
            values[name] = FIELDS[name](text)
        except ValueError:
            raise ValueError(f"setting {name}={text!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"setting {name}={text!r} is not finite")
    if values.get("sign", 1) not in (1, -1):
        raise ValueError("sign must be 1 or -1")
    for name in ("step", "cutoff", "ratio", "gain_ratio"):
        if values.get(name, 1.0) <= 0:
            raise ValueError(f"{name} must be above zero")
    return SimulatedDie(**values), fault


def answer(die, request):
    """The answer to one request, and the reading's quantity, value and unit if it is one."""
    words = request.split()
    if len(words) == 3 and words[0] == "set":
        fields = dict(word.partition("=")[::2] for word in words[1:])
        try:
            die.set_codes(int(fields["os"]), int(fields["fc"]))
        except (KeyError, ValueError) as error:
            return f"error bad request {request!r}: {error}", None
        return "ok", None
    if words == ["read", "offset"]:
        reading = ("offset", die.offset(), "V")
    elif len(words) == 3 and words[:2] == ["read", "gain"]:
        try:
            frequency = float(words[2])
        except ValueError:
            return f"error bad frequency {words[2]!r}", None
        reading = ("gain", die.gain_db(frequency), "dB")
    else:
        return f"error unknown request {request!r}", None
    quantity, value, unit = reading
    return f"{quantity} {value:.6e} {unit}", reading


def serve(die, requests, answers, fault=None):
    """Answer requests until the script's last line, which is returned (None if it never came)."""
    readings = 0
    for line in requests:
        request = line.strip()
        if request.split()[:1] in (["result"], ["fail"]):
            return request
        text, reading = answer(die, request)

        # put the fault in place of its reading
        if reading:
            readings += 1
            if fault and readings == fault.reading:
                text = fault.answer(*reading)

        # A tester that stops answering closes its output and still reads to the end
        if text is None:
            answers.close()
            fault = None
            continue
        if not answers.closed:
            answers.write(text + "\n")
            answers.flush()
    return None


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    if any(word in ("-h", "--help") for word in words):
        print("usage: python3 -m heila.simulated [NAME=VALUE ...]\n"
              f"settings: {', '.join(FIELDS)}, fault=KIND[@READING] with KIND one of "
              f"{', '.join(FAULTS)}")
        return 0
    try:
        die, fault = parse_settings(words)
    except ValueError as error:
        print(f"simulated die: {error}", file=sys.stderr)
        return 2

    # Closing sys.stdout leaves its descriptor open, so answer on a file that owns it
    answers = open(sys.stdout.fileno(), "w", encoding="utf-8", closefd=True)
    final = serve(die, sys.stdin, answers, fault)
    if not answers.closed:
        answers.close()
    print(f"die: {final or 'the script ended without a result or fail line'}", file=sys.stderr,
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
