"""gm/ID tables of the sg13_lv devices"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from heila import sim

LENGTHS_UM = [0.5, 1.0, 2.0, 5.0, 10.0]
WIDTH_UM = 10.0
VSW = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
VDS = 0.3
SOURCE = 1.0
COLUMNS = ["device", "l_um", "vsw", "vgs", "id_per_um", "gm_id", "gmb_id", "gmb_gm",
           "gds_id", "cgg_per_um", "cbb_per_um", "cgb_per_um"]


def deck(corner, device, length):
    """One sweep of |VGS| for every source-bulk bias, per length."""
    pmos = device == "pmos"
    sign = -1 if pmos else 1
    source = SOURCE if pmos else 0.0
    name = f"@n.xm.nsg13_lv_{device}"
    probes = " ".join(f"{name}[{p}]" for p in ("ids", "gm", "gmb", "gds", "cgg", "cbb", "cgb"))
    sweeps = []
    for index, vsw in enumerate(VSW):
        # Forward bias of the source-bulk junction is a positive vsw for both types
        bulk = source + sign * vsw
        sweeps.append(
            f"alter vb dc = {bulk}\n"
            f"dc vg {source} {source + sign * 0.9} {sign * 0.01}\n"
            f"wrdata {device}_{length}_{index}.dat {probes}\n")
    return (
        f"gm/ID sweep {device} l={length}u\n"
        + sim.header(corner)
        + f"vs s 0 {source}\n"
        f"vd d 0 {source + sign * VDS}\n"
        f"vg g 0 {source}\n"
        f"vb b 0 {source}\n"
        f"xm d g s b sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1\n"
        ".control\n"
        "set wr_singlescale\nset wr_vecnames\n"
        f"save {probes}\n"
        + "".join(sweeps)
        + ".endc\n.end\n")


def read_sweep(path, device, length, vsw):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 8:
        raise sim.SimulationError(f"{path}: unexpected columns")
    vg, ids, gm, gmb, gds, cgg, cbb, cgb = data.T
    source = SOURCE if device == "pmos" else 0.0
    ids = np.abs(ids)
    rows = []
    for k in range(len(vg)):
        if ids[k] < 1e-15:
            continue
        rows.append([device, length, vsw, round(abs(vg[k] - source), 4),
                     ids[k] / WIDTH_UM, gm[k] / ids[k], abs(gmb[k]) / ids[k],
                     abs(gmb[k]) / gm[k] if gm[k] > 0 else 0.0, gds[k] / ids[k],
                     abs(cgg[k]) / WIDTH_UM, abs(cbb[k]) / WIDTH_UM, abs(cgb[k]) / WIDTH_UM])
    return rows


def build(corner, folder):
    folder = Path(folder)
    rows = []
    for device in ("pmos", "nmos"):
        for length in LENGTHS_UM:
            print(f"gmid: {corner} {device} l={length}u", flush=True)
            run_folder = folder / corner
            sim.run(deck(corner, device, length), run_folder, f"{device}_{length}")
            for index, vsw in enumerate(VSW):
                rows += read_sweep(run_folder / f"{device}_{length}_{index}.dat", device, length, vsw)
    out = folder / f"{corner}.csv"
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return out


def load(path):
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: not a gm/ID table")
        return [{k: (v if k == "device" else float(v)) for k, v in row.items()} for row in reader]


def lookup(table, device, length, vsw, gm_id):
    """Current density and ratios at a target gm/ID, by interpolation in VGS."""
    rows = [r for r in table if r["device"] == device and r["l_um"] == length
            and abs(r["vsw"] - vsw) < 1e-9]
    if not rows:
        raise KeyError(f"no rows for {device} l={length} vsw={vsw}")
    rows.sort(key=lambda r: r["gm_id"])
    x = np.array([r["gm_id"] for r in rows])
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {x[0]:.1f} to {x[-1]:.1f}")
    return {key: float(np.interp(gm_id, x, [r[key] for r in rows]))
            for key in ("vgs", "id_per_um", "gmb_id", "gmb_gm", "gds_id", "cgg_per_um",
                        "cbb_per_um", "cgb_per_um")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(sim.CORNERS))
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    for corner in args.corner or list(sim.CORNERS):
        print(f"gmid: wrote {build(corner, args.out)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
