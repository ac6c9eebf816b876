"""Figures of the filter at one corner, and its response plot"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from heila import sim

CONFIG = "signoff/heila.toml"
LINE = re.compile(r"^(\w+) (\S+)((?: [^:]*)?): (.*)$")
ITEM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class ReportError(RuntimeError):
    pass


def parse_runs(text, bench, corner):
    """Every run that signoff sim printed for a bench at a corner, as (conditions, figures)."""
    runs = []
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        figures = {}
        for item in match.group(4).split(", "):
            found = ITEM.match(item.strip())
            if not found:
                raise ReportError(f"{bench} {corner}: unreadable figure {item!r} in {line!r}")
            figures[found.group(1)] = found.group(2)
        runs.append((match.group(3).strip() or "-", figures))
    if not runs:
        raise ReportError(f"bench {bench} printed no figures at {corner}")
    return runs


def run_bench(bench, corner):
    """One signoff sim run at nominal mismatch; every run it printed."""
    print(f"report: {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                          cwd=sim.ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        print(text, file=sys.stderr)
        raise ReportError(f"signoff sim {bench} failed")
    return parse_runs(text, bench, corner)


def plot_response(corner, out, data_path=None):
    data_path = data_path or sim.ROOT / f"build/signoff/heila.sim.ac/spec/ac/{corner}/ac/ac_response.dat"
    data = np.loadtxt(data_path, ndmin=2)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(data[:, 0], data[:, 1] - data[0, 1])
    axes.axhline(-3.01, color="grey", linewidth=0.6)
    axes.axvline(10e3, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-120, 5)
    axes.set_title(f"HEILA response, schematic, {corner}, mid codes")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"report: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/report")
    args = parser.parse_args(argv)
    out = sim.ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    lines = ["| bench | conditions | figure | value |", "|---|---|---|---|"]
    for bench in args.benches:
        for conditions, figures in run_bench(bench, args.corner):
            for name, value in figures.items():
                lines.append(f"| {bench} | {conditions} | {name} | {value} |")
        if bench == "ac":
            plot_response(args.corner, out / "ac_response.png")
    table = "\n".join(lines) + "\n"
    (out / f"figures_{args.corner}.md").write_text(table)
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
