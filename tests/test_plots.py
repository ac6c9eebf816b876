"""Inputs of the datasheet plots"""

import numpy as np
import pytest

from heila import plots


def write_startup(folder, rows, rdy="rdy_us = 98.2\n"):
    np.savetxt(folder / "startup.dat", rows)
    (folder / "run.log").write_text(rdy)


def test_startup_known_answer(tmp_path):
    print("plots: largest junction a time step, rdy from the log")
    rows = np.zeros((3, 11))
    rows[:, 0] = [0, 1e-6, 2e-6]
    rows[:, 1] = [0.1, 0.2, 0.3]
    rows[1, 2] = 0.25
    rows[1, 10] = 0.31
    rows[2, 5] = -0.1
    write_startup(tmp_path, rows)
    time, out, vsw, rdy = plots.startup_trace(tmp_path)
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(out) == [0.1, 0.2, 0.3]
    assert list(vsw) == [0, 0.31, 0]
    assert rdy == pytest.approx(98.2)


def test_startup_missing_or_short_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.startup_trace(tmp_path)
    write_startup(tmp_path, np.zeros((3, 5)))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.startup_trace(tmp_path)
    write_startup(tmp_path, np.zeros((3, 11)), rdy="rdy_at = 1e-4\n")
    with pytest.raises(plots.PlotError, match="rdy_us"):
        plots.startup_trace(tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "noise_density.dat"
    path.write_text("10 1e-6\n20 abc\n")
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_table(path, 2)


def test_dice_table_needs_its_columns(tmp_path):
    path = tmp_path / "dice.dat"
    np.savetxt(path, np.zeros((4, 5)))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_table(path, 6)
