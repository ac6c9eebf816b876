"""Figures from swept and sampled data"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{what}: need two equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: data holds nan or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: x must rise")
    return x, y


def corner_frequency(freq, gain_db, drop_db=10 * math.log10(2)):
    """First frequency where the gain falls drop_db below its value at the first point."""
    freq, gain_db = _arrays(freq, gain_db, "corner_frequency")
    level = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls through the corner level")
    k = below[0]
    # interpolate on a log frequency axis
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def gain_at(freq, gain_db, frequency):
    """Gain in dB at one frequency, interpolated on a log axis."""
    freq, gain_db = _arrays(freq, gain_db, "gain_at")
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency} Hz lies outside the sweep")
    return float(np.interp(math.log10(frequency), np.log10(freq), gain_db))


def tone_amplitude(time, signal, frequency, periods):
    """Amplitude of one tone over the last whole periods of a uniformly resampled record."""
    time, signal = _arrays(time, signal, "tone_amplitude")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError("record shorter than the periods asked for")
    grid = np.linspace(time[-1] - span, time[-1], max(64 * int(math.ceil(periods)), 4096),
                       endpoint=False)
    values = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    real = 2 * np.mean(values * np.cos(phase))
    imag = 2 * np.mean(values * np.sin(phase))
    return math.hypot(real, imag)


def harmonic_distortion_db(time, signal, frequency, periods, harmonics=5):
    """THD in dBc of a tone, from its first harmonics over whole periods."""
    fundamental = tone_amplitude(time, signal, frequency, periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(tone_amplitude(time, signal, n * frequency, n * periods) ** 2
                for n in range(2, harmonics + 1))
    if power == 0:
        return -300.0
    return 10 * math.log10(power) - 20 * math.log10(fundamental)


def settling_time(time, signal, start, tolerance):
    """Time from start until the signal stays within tolerance (a fraction) of its last value."""
    time, signal = _arrays(time, signal, "settling_time")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    final = signal[-1]
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("final value is zero, so a relative band means nothing")
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    settled = float(time[outside[-1] + 1])
    if time[-1] - settled < 0.05 * (time[-1] - start):
        raise MeasureError("the signal does not stay in its band for the last 5 % of the record")
    return max(0.0, settled - start)
