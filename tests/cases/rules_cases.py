"""Known-answer layouts for layout/rules.py"""

import gdstk

ACTIV = 1
NSD = 7
PSD = 14
NWELL = 31
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}


def write(path, shapes):
    """Write (layer, x0, y0, x1, y1) rectangles, in order, into one top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=0))
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    """A substrate tie: P+ active outside n-well."""
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (NSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def lines(layer, width, space, run, neighbour=0.2):
    """A wide line and a narrow neighbour beside it over a given parallel run."""
    number = METAL[layer]
    length = max(run, 1.0) + 4.0
    return [(number, 0.0, 0.0, length, width),
            (number, 2.0, width + space, 2.0 + run, width + space + neighbour)]
