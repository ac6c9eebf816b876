"""Transient records of the step bench"""

import math

import numpy as np
import pytest

from heila import measure, post


def step_record(folder, tau_fall, tau_rise, low=0.3, high=0.9):
    """out follows each edge of the step bench with a first-order lag."""
    time = np.arange(0, post.STEP_END_S + 1e-9, 0.5e-6)
    fall, rise = post.STEP_EDGES_S
    out = np.full_like(time, high)
    after_fall = (time >= fall) & (time < rise)
    out[after_fall] = low + (high - low) * np.exp(-(time[after_fall] - fall) / tau_fall)
    after_rise = time >= rise
    out[after_rise] = high - (high - low) * np.exp(-(time[after_rise] - rise) / tau_rise)
    np.savetxt(folder / "steps.dat", np.column_stack([time, out]))


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_steps_known_answer(tmp_path, capsys):
    step_record(tmp_path, 20e-6, 10e-6)
    post.steps(tmp_path)
    found = figures(capsys)
    # 1 % of the final value: 3 mV after the fall, 9 mV after the rise, out of 0.6 V
    assert found["fall_settle_us"] == pytest.approx(20 * math.log(0.6 / 0.003), abs=1.0)
    assert found["rise_settle_us"] == pytest.approx(10 * math.log(0.6 / 0.009), abs=1.0)


def test_steps_edges_not_swapped(tmp_path, capsys):
    step_record(tmp_path, 10e-6, 20e-6)
    post.steps(tmp_path)
    found = figures(capsys)
    assert found["fall_settle_us"] < found["rise_settle_us"]


def test_steps_never_settles_fails(tmp_path):
    step_record(tmp_path, 400e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        post.steps(tmp_path)


def test_steps_missing_or_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.steps(tmp_path)
    np.savetxt(tmp_path / "steps.dat", np.column_stack([np.linspace(0, 500e-6, 100), np.ones(100)]))
    with pytest.raises(measure.MeasureError):
        post.steps(tmp_path)
