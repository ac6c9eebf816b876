"""Figures of the filter at one corner, and its response plot"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from heila import sim

CONFIG = "signoff/heila.toml"
LINE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")


def run_bench(bench, corner):
    """One signoff sim run; its figures by name."""
    print(f"report: {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                          cwd=sim.ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
    if done.returncode != 0 or not figures:
        print(text, file=sys.stderr)
        raise SystemExit(f"report: bench {bench} gave no figures")
    return figures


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
    lines = ["| bench | figure | value |", "|---|---|---|"]
    for bench in args.benches:
        for name, value in run_bench(bench, args.corner).items():
            lines.append(f"| {bench} | {name} | {value} |")
        if bench == "ac":
            plot_response(args.corner, out / "ac_response.png")
    table = "\n".join(lines) + "\n"
    (out / f"figures_{args.corner}.md").write_text(table)
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
