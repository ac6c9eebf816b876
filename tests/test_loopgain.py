"""Loop gain by double injection"""

import math

import numpy as np
import pytest

from heila import loopgain, measure, sim

FREQ = np.logspace(1, 9, 321)


def two_node_loop(gm, ya, yb):
    """What the two injections read on a transconductor from b into a, a closing onto b."""
    total = ya + yb + gm
    driver_v, load_v = -(gm + yb) / total, ya / total
    probe_i = (gm + ya) / total
    return driver_v, load_v, probe_i


def admittance(conductance, capacitance):
    return conductance + 2j * math.pi * FREQ * capacitance


def test_return_ratio_known_answer():
    gm = 1e-4 / (1 + 1j * FREQ / 1e7)
    ya, yb = admittance(1e-8, 1e-12), admittance(1e-6, 2e-12)
    ratio = loopgain.return_ratio(*two_node_loop(gm, ya, yb))
    assert np.allclose(ratio, gm / (ya + yb), rtol=1e-9)


def test_voltage_injection_alone_is_not_the_answer():
    gm = 1e-4
    ya, yb = admittance(1e-8, 1e-12), admittance(1e-6, 2e-12)
    driver_v, load_v, _ = two_node_loop(gm, ya, yb)
    assert abs(-driver_v[0] / load_v[0] / (gm / (ya[0] + yb[0]))) > 2


def test_phase_margin_known_answer():
    # two poles: A0 = 1000, 1 kHz and 1 MHz
    ratio = 1000 / ((1 + 1j * FREQ / 1e3) * (1 + 1j * FREQ / 1e6))
    crossing, margin = loopgain.phase_margin(FREQ, ratio)
    # |T| = 1 where f^2 (1 + (f/1 MHz)^2) = (1000 kHz)^2, so f = 786 kHz
    expected_f = math.sqrt((-1 + math.sqrt(1 + 4 * (1e3 * 1e3 / 1e6) ** 2)) / 2) * 1e6
    expected_pm = 180 - math.degrees(math.atan(expected_f / 1e3) + math.atan(expected_f / 1e6))
    assert crossing == pytest.approx(expected_f, rel=0.01)
    assert margin == pytest.approx(expected_pm, abs=0.5)


def test_phase_margin_orders_two_loops():
    fast = 100 / ((1 + 1j * FREQ / 1e4) * (1 + 1j * FREQ / 1e8))
    slow = 100 / ((1 + 1j * FREQ / 1e4) * (1 + 1j * FREQ / 1e5))
    assert loopgain.phase_margin(FREQ, fast)[1] > 80
    assert loopgain.phase_margin(FREQ, slow)[1] < 60


@pytest.mark.parametrize("ratio", [
    -1000 / (1 + 1j * FREQ / 1e3),
    0.5 / (1 + 1j * FREQ / 1e3),
    1000 + 0 * FREQ,
])
def test_phase_margin_positive_feedback_low_gain_or_no_crossing_fails(ratio):
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin(FREQ, ratio)


def test_phase_margin_garbled_fails():
    ratio = 1000 / (1 + 1j * FREQ / 1e3)
    ratio[5] = np.nan
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin(FREQ, ratio)


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        loopgain.read_runs(tmp_path)
    (tmp_path / "loop_voltage.dat").write_text("10 1 0 1\n100 1 0 1\n")
    (tmp_path / "loop_current.dat").write_text("10 0.5 0\n100 0.5 0\n")
    with pytest.raises(measure.MeasureError):
        loopgain.read_runs(tmp_path)


def test_injection_wiring_in_ngspice(tmp_path):
    gm, ra, ca, rb, cb = 1e-4, 1e8, 1e-12, 1e6, 2e-12
    deck = f"""injection check
g1 a 0 b 0 {gm}
ra a 0 {ra}
ca a 0 {ca}
rb b 0 {rb}
cb b 0 {cb}
{loopgain.injection('a', 'b', 10, 1e9)}.end
"""
    sim.run(deck, tmp_path, "check")
    freq, driver, load, probe = loopgain.read_runs(tmp_path)
    ratio = loopgain.return_ratio(driver, load, probe)
    omega = 2 * math.pi * freq
    expected = gm / (1 / ra + 1j * omega * ca + 1 / rb + 1j * omega * cb)
    assert np.allclose(ratio, expected, rtol=1e-4)
    assert 20 * math.log10(abs(ratio[0])) == pytest.approx(20 * math.log10(gm / (1 / ra + 1 / rb)), abs=0.01)
