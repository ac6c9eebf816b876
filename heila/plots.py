"""Datasheet plots from a sign-off run's bench folders"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from heila import report, sim

JUNCTIONS = ["gm1 in", "gm1 nf", "gm2 n1", "gm2 nf", "gm3 nf", "gm3 n1", "buffer nf", "buffer out",
             "replicas"]
RDY = re.compile(r"^rdy_us\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class PlotError(RuntimeError):
    pass


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def finish(figure, title, out):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def read_table(path, columns):
    """A wrdata file with at least the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise PlotError(f"{path}: unreadable ({exc})") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise PlotError(f"{path}: {data.shape[1]} columns, {columns} expected")
    return data


def startup_trace(folder):
    """Time, out and the largest source-well bias of any pair, and rdy's delay, of one power-up."""
    folder = Path(folder)
    data = read_table(folder / "startup.dat", 2 + len(JUNCTIONS))
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"missing {log}")
    found = RDY.search(log.read_text())
    if not found:
        raise PlotError(f"{log}: no rdy_us")
    # wr_singlescale: time once, then the vectors
    time, out = data[:, 0], data[:, 1]
    junctions = data[:, 2:2 + len(JUNCTIONS)]
    return time, out, junctions.max(axis=1), float(found.group(1))


def plot_startup(folder, out):
    time, output, vsw, rdy_us = startup_trace(folder)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(time * 1e6, output, label="out (V)")
    axes.plot(time * 1e6, vsw, label="largest source-well bias (V)")
    axes.axvline(rdy_us, color="grey", linewidth=0.8, linestyle="--", label="rdy")
    axes.axhline(0.4, color="red", linewidth=0.8, label="400 mV limit")
    axes.set_xlabel("time (us)")
    axes.set_xlim(0, time[-1] * 1e6)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, "HEILA power-up, 1 us supply ramp, in at 0.3 V, tt, schematic", out)


def plot_noise(path, out):
    data = read_table(path, 2)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    axes.loglog(data[:, 0], data[:, 1] * 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (uV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, "HEILA input-referred noise density, mid codes, tt, 27 C, schematic", out)


def plot_dice(path, out):
    data = read_table(path, 6)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    bins = np.linspace(-6, 6, 61)
    axes.hist(data[:, 3], bins=bins, alpha=0.6, label="untrimmed, os 32")
    axes.hist(data[:, 4], bins=bins, alpha=0.8, label="trimmed")
    for limit in (-1.5, 1.5):
        axes.axvline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("offset out - in (mV)")
    axes.set_ylabel("dice")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, f"HEILA offset over the model's {data.shape[0]} dice, tt, 27 C, 1.2 V (model)", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(sim.ROOT / "build/signoff/heila/spec"),
                        help="the spec folder of a signoff run on signoff/heila.toml")
    parser.add_argument("--out", default=str(sim.ROOT / "doc/img"))
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        # trimmed response at each corner's own supply and temperature
        report.plot_response(["tt", "ss_cold", "ff_hot"], out / "ac_response.png", spec / "cutoff")
        plot_startup(spec / "startup" / "tt_tramp_1u", out / "powerup.png")
        plot_noise(spec / "noise" / "tt_temp_27" / "noise" / "noise_density.dat", out / "noise_density.png")
        plot_dice(spec / "model" / "tt" / "model" / "dice.dat", out / "offset_dice.png")
    except (PlotError, report.ReportError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
