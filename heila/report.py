"""Figures of the filter at one corner, and its response plot"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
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


def start_bench(bench, corner, cores=2):
    """Start one signoff sim run at nominal mismatch."""
    print(f"report: {bench} at {corner}", flush=True)
    return subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                             "-j", str(cores)], cwd=sim.ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish_bench(process, bench, corner):
    """Every run that a started bench printed."""
    text, _ = process.communicate()
    # signoff sim exits non-zero on a missed row too, which the table shows; a run that
    # crashed prints no figures and fails below
    for line in text.splitlines():
        if line.startswith("row "):
            print(f"  {line}")
    return parse_runs(text, bench, corner)


def nominal_response(corner, root=None):
    """The trimmed response of the cutoff bench at a corner's own supply and temperature."""
    root = Path(root or sim.ROOT / "build/signoff/heila.sim.cutoff/spec/cutoff")
    path = root / corner / "cutoff" / "response.dat"
    if not path.is_file():
        raise ReportError(f"no trimmed response at {corner}: {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ReportError(f"{path}: not a response")
    return data


def plot_response(corners, out, root=None):
    """Trimmed responses at each corner against the specification's mask."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (whole, band) = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner in corners:
        data = nominal_response(corner, root)
        whole.semilogx(data[:, 0], data[:, 1], label=corner)
        band.semilogx(data[:, 0], data[:, 1], label=corner)

    # mask: 55 dB at 1 MHz, the -3 dB point within 3 % of 10 kHz
    whole.plot([1e6, 1e7], [-55, -55], color="red", linewidth=1.2)
    whole.plot([1e6, 1e6], [-55, 5], color="red", linewidth=1.2)
    for axes in (whole, band):
        axes.axvspan(9.7e3, 10.3e3, color="red", alpha=0.15)
        axes.axhline(-3.01, color="grey", linewidth=0.6)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", linewidth=0.3)
    whole.set_ylabel("gain relative to 10 Hz (dB)")
    whole.set_ylim(-120, 5)
    band.set_xlim(2e3, 30e3)
    band.set_xticks([3e3, 5e3, 1e4, 2e4], ["3k", "5k", "10k", "20k"])
    band.minorticks_off()
    band.set_ylim(-10, 1)
    band.legend(fontsize=8)
    figure.suptitle("HEILA trimmed response, schematic, each corner at its own supply and temperature",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"report: wrote {out}")


def read_pending(path):
    """Keys of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def read_limits(*paths):
    """Each [[spec]] row's bound as words, from a configuration and the files it includes."""
    limits = {}
    for path in paths:
        path = Path(path)
        try:
            with open(path, "rb") as stream:
                config = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise ReportError(f"no limits in {path}: {exc}") from None
        for row in config.get("spec", []):
            low, high = row.get("min"), row.get("max")
            if low is None and high is None:
                raise ReportError(f"{path}: row {row.get('name')} has no bound")
            limits[row["name"]] = (f"{low:g} to {high:g}" if low is not None and high is not None
                                   else f"at least {low:g}" if low is not None else f"at most {high:g}")
        if "include" in config:
            limits.update(read_limits(path.parent.parent / config["include"]))
    return limits


def corner_table(values, pending, config="heila", corners=("tt", "ss_cold", "ff_hot"), limits=None):
    """A row a line with each corner's value or range, from a sign-off's values.csv.

    With limits, each row also gets its bound and the netlists its figures came from.
    """
    values = Path(values)
    if not values.is_file():
        raise ReportError(f"missing {values}")
    open_rows = read_pending(pending)
    rows = {}
    with values.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ReportError(f"{values}: unexpected columns {reader.fieldnames}")
        for record in reader:
            if None in record.values() or None in record:
                raise ReportError(f"{values}: unreadable line {record}")
            corner = record["where"].split()[0] if record["where"].strip() else ""
            if corner not in corners:
                raise ReportError(f"{values}: unknown corner in {record['where']!r}")
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "values": {}, "missing": 0,
                                                    "netlists": []})
            if record["netlist"] not in entry["netlists"]:
                entry["netlists"].append(record["netlist"])
            try:
                entry["values"].setdefault(corner, []).append(float(record["value"]))
            except ValueError:
                if record["value"].strip():
                    raise ReportError(f"{values}: unreadable value {record['value']!r}") from None
                entry["missing"] += 1
    if not rows:
        raise ReportError(f"{values} holds no row")
    if limits is None:
        lines = ["| row | " + " | ".join(corners) + " | unit | status |",
                 "|---|" + "---|" * len(corners) + "---|---|"]
    else:
        lines = ["| row | limit | " + " | ".join(corners) + " | unit | from | status |",
                 "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for name, entry in rows.items():
        cells = []
        for corner in corners:
            found = entry["values"].get(corner, [])
            low, high = (min(found), max(found)) if found else (None, None)
            cells.append("" if not found else f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}")
        status = "open" if f"{config}:spec:{name}" in open_rows else "met"
        if entry["missing"]:
            status += f", no value in {entry['missing']} runs"
        if limits is None:
            lines.append(f"| {name} | " + " | ".join(cells) + f" | {entry['unit']} | {status} |")
            continue
        if name not in limits:
            raise ReportError(f"no limit for row {name}")
        lines.append(f"| {name} | {limits[name]} | " + " | ".join(cells)
                     + f" | {entry['unit']} | {', '.join(entry['netlists'])} | {status} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--plot", nargs="*", metavar="CORNER", help="plot the trimmed response at these corners")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/report")
    parser.add_argument("--table", nargs=2, metavar=("VALUES", "CONFIG"),
                        help="print a sign-off's values.csv as a row a line, corners across")
    parser.add_argument("--limits", action="store_true",
                        help="with --table: add each row's limit from signoff/CONFIG.toml, and its netlists")
    args = parser.parse_args(argv)
    if args.table:
        limits = read_limits(sim.ROOT / "signoff" / f"{args.table[1]}.toml") if args.limits else None
        print(corner_table(args.table[0], sim.ROOT / "signoff" / "pending", args.table[1], limits=limits),
              end="")
        return 0
    out = sim.ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    lines = ["| bench | conditions | figure | value |", "|---|---|---|---|"]
    started = [(bench, start_bench(bench, args.corner)) for bench in args.benches]
    for bench, process in started:
        for conditions, figures in finish_bench(process, bench, args.corner):
            for name, value in figures.items():
                lines.append(f"| {bench} | {conditions} | {name} | {value} |")
    if args.plot:
        plot_response(args.plot, out / "ac_response.png")
    if not args.benches:
        return 0
    table = "\n".join(lines) + "\n"
    (out / f"figures_{args.corner}.md").write_text(table)
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
