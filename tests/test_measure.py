"""Measurement known answers"""

import math

import numpy as np
import pytest

from heila import measure


def butterworth(freq, corner):
    return -10 * np.log10(1 + (freq / corner) ** 4)


def test_corner_frequency_known():
    freq = np.logspace(1, 6, 501)
    assert measure.corner_frequency(freq, butterworth(freq, 10e3)) == pytest.approx(10e3, rel=2e-3)
    assert measure.corner_frequency(freq, butterworth(freq, 5e3)) == pytest.approx(5e3, rel=2e-3)


def test_corner_frequency_relative_to_first_point():
    freq = np.logspace(1, 6, 501)
    assert measure.corner_frequency(freq, butterworth(freq, 10e3) + 6) == pytest.approx(10e3, rel=2e-3)


def test_corner_frequency_never_falls():
    freq = np.logspace(1, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(freq, butterworth(freq, 1e6))


@pytest.mark.parametrize("bad", [([1, 2], [0]), ([2, 1], [0, -5]), ([1, 2], [0, float("nan")]), ([], [])])
def test_garbled_arrays_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(*bad)


def test_gain_at():
    freq = np.logspace(1, 6, 501)
    assert measure.gain_at(freq, butterworth(freq, 10e3), 5e3) == pytest.approx(-0.2633, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(freq, butterworth(freq, 10e3), 5.0)


def test_tone_amplitude_two_tones():
    time = np.linspace(0, 3e-3, 30001)
    signal = 0.6 + 0.1 * np.sin(2 * math.pi * 1e3 * time) + 0.003 * np.cos(2 * math.pi * 100e3 * time)
    assert measure.tone_amplitude(time, signal, 1e3, 2) == pytest.approx(0.1, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 100e3, 200) == pytest.approx(0.003, rel=1e-2)


def test_tone_amplitude_short_record_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(time), 1e3, 2)


def test_harmonic_distortion():
    time = np.linspace(0, 2e-3, 20001)
    omega = 2 * math.pi * 1e3
    signal = 0.2 * np.sin(omega * time) + 0.002 * np.sin(2 * omega * time) + 0.001 * np.sin(3 * omega * time)
    expected = 10 * math.log10((0.002 ** 2 + 0.001 ** 2) / 0.2 ** 2)
    assert measure.harmonic_distortion_db(time, signal, 1e3, 2) == pytest.approx(expected, abs=0.05)


def test_settling_time_both_directions():
    time = np.linspace(0, 1e-3, 10001)
    rising = 0.6 * (1 - np.exp(-time / 50e-6))
    falling = 0.6 + 0.6 * np.exp(-time / 50e-6)
    # 1 % of 0.6 V is reached after ln(100) time constants from the start
    assert measure.settling_time(time, rising, 0.0, 0.01) == pytest.approx(50e-6 * math.log(100), rel=0.01)
    assert measure.settling_time(time, falling, 100e-6, 0.01) == pytest.approx(
        50e-6 * math.log(100) - 100e-6, rel=0.02)


def test_settling_time_never_settles():
    time = np.linspace(0, 1e-3, 1001)
    signal = 0.6 + 0.1 * np.sin(2 * math.pi * 20e3 * time) * np.exp(-time / 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 0.0, 0.01)
