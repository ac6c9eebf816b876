"""Figures from the transient benches' records"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from heila import measure

TONE_V = 0.1


def record(folder, name, columns):
    path = Path(folder) / name
    if not path.is_file():
        raise measure.MeasureError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, expected {columns}")
    return data


def tran(folder):
    data = record(folder, "tran_out.dat", 2)
    time, out = data[:, 0], data[:, 1]
    passband = measure.tone_amplitude(time, out, 1e3, 1)
    stopband = measure.tone_amplitude(time, out, 100e3, 100)
    print(f"pass_db = {20 * math.log10(passband / TONE_V):.4f}")
    print(f"stop_db = {20 * math.log10(TONE_V / stopband):.3f}")


def thd(folder):
    data = record(folder, "thd_out.dat", 2)
    print(f"thd_dbc = {measure.harmonic_distortion_db(data[:, 0], data[:, 1], 1e3, 2):.2f}")


def startup(folder):
    """Settling of out after the ramp, and the largest source-well forward bias."""
    data = record(folder, "startup.dat", 3)
    ramp = record(folder, "startup_ramp.dat", 2)
    time, out = data[:, 0], data[:, 1]
    junctions = data[:, 2:]
    tramp = float(ramp[0, 1])
    settle = measure.settling_time(time, out, tramp, 0.01)
    print(f"settle_us = {settle * 1e6:.2f}")
    print(f"vsb_max_mv = {np.max(junctions) * 1e3:.1f}")


STEP_EDGES_S = (301e-6, 801e-6)
STEP_END_S = 1300e-6


def steps(folder):
    """Settling of out after the full-range fall and after the rise."""
    data = record(folder, "steps.dat", 2)
    time, out = data[:, 0], data[:, 1]
    names = ("fall", "rise")
    bounds = list(STEP_EDGES_S) + [STEP_END_S]
    for name, start, stop in zip(names, bounds, bounds[1:]):
        inside = (time >= start - 1e-9) & (time < stop - 1e-9)
        if np.count_nonzero(inside) < 10:
            raise measure.MeasureError(f"the record does not cover the {name} from {start * 1e6:.0f} us")
        settle = measure.settling_time(time[inside], out[inside], float(time[inside][0]), 0.01)
        print(f"{name}_settle_us = {settle * 1e6:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tran", "thd", "startup", "steps"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        {"tran": tran, "thd": thd, "startup": startup, "steps": steps}[args.bench](folder)
    except measure.MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
