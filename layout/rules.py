"""Latch-up and wide-metal measurement"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

# Layers of the SG13G2 layer table (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
SUBSTRATE = (40, 0)

# The kit's deck has no tie layer of its own. It takes N+ as Activ without pSD (nSD is
# implied, so NSD is not read), and a substrate tie as Activ with pSD outside NWell and
# PWell block. SUBSTRATE is only a marker that the PCells put on devices and taps, so it
# is not read either.
LU_B_LIMIT = 20.0

# Limits from the kit's "SG13G2 Layout Rules" Rev. 0.4 (libs.doc/doc/SG13G2_os_layout_rules.pdf):
# LU.b in 7.2.2, M1.e and M1.f in 5.16, Mn.e and Mn.f in 5.17, TM2.bR in 5.25, layers in chapter 2

# Wide-line rules: name, layer, line width exceeded, parallel run exceeded, least space
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Spaces up to this multiple of a limit are reported as the worst case
SEARCH = 2.0
CIRCLE_POINTS = 720


class LayoutError(Exception):
    pass


def load(path):
    """Read a GDS and return its layout and single top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius, dbu):
    points = []
    # circumscribe the polygon, so the dilation is never short of the radius
    scale = radius / math.cos(math.pi / CIRCLE_POINTS) / dbu
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * (k + 0.5) / CIRCLE_POINTS
        points.append(kdb.Point(round(scale * math.cos(angle)), round(scale * math.sin(angle))))
    return kdb.Polygon(points)


def latchup(layout, cell):
    """Largest distance from any N+ outside n-well to the nearest substrate tie."""
    dbu = layout.dbu
    active = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK)
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = active - psd - well
    ties = (active & region(layout, cell, PSD)) - well
    if nplus.is_empty():
        return None
    if ties.is_empty():
        box = nplus.bbox()
        return math.inf, (box.center().x * dbu, box.center().y * dbu)

    # bisect on the dilation radius, to the database unit
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    remaining = nplus - ties
    if remaining.is_empty():
        return 0.0, (nplus.bbox().center().x * dbu, nplus.bbox().center().y * dbu)
    while high - low > dbu:
        middle = 0.5 * (low + high)
        reach = ties.minkowski_sum(circle(middle, dbu))
        left = nplus - reach
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    centre = remaining.bbox().center()
    return high, (centre.x * dbu, centre.y * dbu)


def wide_space(layout, cell, layer, width, run, limit):
    """Smallest space beside a line wider than width over a run longer than run."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return None
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, round(SEARCH * limit / dbu), False, kdb.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None)
    worst = None
    for pair in pairs.each():
        space = pair.distance() * dbu
        if worst is None or space < worst[0]:
            centre = pair.bbox().center()
            worst = (space, (centre.x * dbu, centre.y * dbu))
    return worst if worst is not None else math.inf


def measure(path):
    """Print the worst case of every rule and return the number of violations."""
    layout, cell = load(path)
    print(f"{path}: cell {cell.name}")
    layers = [ACTIV] + [rule[2] for rule in WIDE_RULES]
    if all(region(layout, cell, layer).is_empty() for layer in layers):
        raise LayoutError(f"{path}: no Activ and no metal in {cell.name}")
    violations = 0

    # check latch-up
    worst = latchup(layout, cell)
    if worst is None:
        print(f"  LU.b    no N+ active outside n-well")
    else:
        distance, (x, y) = worst
        ok = distance <= LU_B_LIMIT
        violations += not ok
        shown = "no tie" if math.isinf(distance) else f"{distance:.3f} um"
        print(f"  LU.b    worst {shown} from a substrate tie at ({x:.3f}, {y:.3f}),"
              f" limit {LU_B_LIMIT:g} um  {'pass' if ok else 'FAIL'}")

    # check space beside wide lines
    for name, label, layer, width, run, limit in WIDE_RULES:
        worst = wide_space(layout, cell, layer, width, run, limit)
        if worst is None:
            print(f"  {name:7s} no {label} line wider than {width:g} um")
        elif worst == math.inf:
            print(f"  {name:7s} no space under {SEARCH * limit:g} um beside a {label} line"
                  f" wider than {width:g} um over {run:g} um")
        else:
            space, (x, y) = worst
            ok = space >= limit - 1e-9
            violations += not ok
            print(f"  {name:7s} worst {space:.3f} um at ({x:.3f}, {y:.3f}), limit {limit:g} um"
                  f"  {'pass' if ok else 'FAIL'}")
    return violations


def main():
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-metal spaces on GDS files")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    failed = 0
    for path in args.gds:
        try:
            violations = measure(path)
        except LayoutError as error:
            print(f"error: {error}")
            failed += 1
            continue
        print(f"  {violations} violation{'s' if violations != 1 else ''}")
        failed += violations > 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
