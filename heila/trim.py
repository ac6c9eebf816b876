"""Production trim of the HEILA filter"""

import math
from dataclasses import dataclass

OS_BITS = 6
FC_BITS = 4
OS_MID = 1 << (OS_BITS - 1)
FC_MID = 1 << (FC_BITS - 1)
OS_MAX = (1 << OS_BITS) - 1
FC_MAX = (1 << FC_BITS) - 1
TARGET_DB = -10 * math.log10(2)
TONE_HZ = 10e3
REFERENCE_HZ = 100.0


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
    """Crossing of out - in through zero, then the better of the two codes beside it."""
    low = secant_crossing(lambda c: counted.offset(c, fc_code), OS_MAX, OS_MID, "offset")
    if low == 0 and counted.offset(0, fc_code) >= 0:
        candidates = [0]
    else:
        candidates = [low, min(low + 1, OS_MAX)]
    best = min(candidates, key=lambda c: abs(counted.offset(c, fc_code)))
    if best in (0, OS_MAX):
        raise TrimError(f"offset search ended on rail code {best}", best, fc_code)
    step = counted.offset(best + 1, fc_code) - counted.offset(best, fc_code)
    if step <= 0:
        raise TrimError(f"offset does not rise with the code near {best} "
                        f"(step {step * 1e3:.3f} mV)", best, fc_code)
    residue = counted.offset(best, fc_code)
    if abs(residue) > step:
        raise TrimError(f"offset {residue * 1e3:.3f} mV left at code {best}, more than one step",
                        best, fc_code)
    return best, residue, step


def search_cutoff(counted, os_code):
    """The code whose tone gain is nearest -3.01 dB."""
    low = secant_crossing(lambda c: counted.gain(os_code, c) - TARGET_DB, FC_MAX, FC_MID,
                          "tone gain")
    candidates = [low, min(low + 1, FC_MAX)]
    best = min(candidates, key=lambda c: abs(counted.gain(os_code, c) - TARGET_DB))
    if best in (0, FC_MAX):
        raise TrimError(f"cutoff search ended on rail code {best}", os_code, best)
    return best, counted.gain(os_code, best)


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
