"""SG13G2 drawing kit for the HEILA cells"""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

# Layers of the SG13G2 layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
PSD = (14, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
VIA_BELOW = {METAL2: (VIA1, METAL1), METAL3: (VIA2, METAL2), METAL4: (VIA3, METAL3)}

GRID = 0.005
WIRE = 0.3          # every routed wire
PITCH = 0.6         # wire to wire on one layer
VIA = 0.19
PAD = 0.3           # metal around a via, 0.055 um each side
CONTACT = 0.16


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hwire(cell, layer, x0, x1, y, width=WIRE):
    """Horizontal wire centred on y, reaching past both ends by half a width."""
    x0, x1 = sorted((x0, x1))
    box(cell, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    box(cell, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def via(cell, x, y, top, bottom=METAL1):
    """Stack of vias at (x, y) from bottom metal up to top metal, with pads.

    A pad between two cuts is 0.4 um square, because a lone 0.3 um pad is under the
    least Metal2 area.
    """
    order = [METAL1, METAL2, METAL3, METAL4]
    layers = order[order.index(bottom):order.index(top) + 1]
    for layer in layers[1:]:
        cut = VIA_BELOW[layer][0]
        box(cell, cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for layer in layers:
        size = PAD if layer in (layers[0], layers[-1]) else 0.4
        box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    """Port pin and its text on a metal, in the top cell."""
    pin = PIN[layer]
    box(cell, pin, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))


def contacts(cell, x0, y0, x1, y1):
    """Row or array of contacts inside a box, 0.34 um apart, centred."""
    pitch = 0.34
    nx = max(1, int((x1 - x0 - CONTACT) / pitch) + 1)
    ny = max(1, int((y1 - y0 - CONTACT) / pitch) + 1)
    sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = sx + i * pitch, sy + j * pitch
            box(cell, CONT, cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)


def tap(cell, x0, y0, x1, y1, substrate):
    """Substrate tie (P+) or n-well tie (N+) strip with contacts and Metal1."""
    box(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    box(cell, METAL1, x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if substrate:
        box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def gate_contact(cell, x, y):
    """Contact on poly drawn by the caller, with a Metal1 pad of the least area."""
    box(cell, CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    box(cell, METAL1, x - 0.16, y - 0.15, x + 0.16, y + 0.15)


class PCells:
    """Kit PCells made one at a time by KLayout and read back into gdstk."""

    def __init__(self, library):
        self.library = library
        self.cache = {}
        self.folder = Path(tempfile.mkdtemp(prefix="heila_pcell_"))
        atexit.register(shutil.rmtree, self.folder, True)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path.append(str(kit))
        sys.path.append(str(kit / "pycell4klayout-api" / "source" / "python"))
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.pya = pya

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        pya = self.pya
        layout = pya.Layout()
        layout.dbu = 0.001
        variant = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if variant is None:
            raise RuntimeError(f"PCell {name} {params} was not made")
        top = layout.create_cell("holder")
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        flat_name = f"{name}_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
        top.flatten(True)
        top.name = flat_name
        path = self.folder / f"{flat_name}.gds"
        layout.write(str(path), pya.SaveLayoutOptions())
        cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
        path.unlink()
        cell = cells[flat_name]
        # drop texts, the ports are labelled in the top cell only
        cell.remove(*cell.labels)
        self.library.add(cell)
        self.cache[key] = cell
        print(f"  pcell {flat_name}")
        return cell


class Mos:
    """A single-finger kit MOS placed with its active's lower left at (x, y).

    The PCell draws no gate contact, so one is added on the top or bottom side.
    """

    def __init__(self, top, pcells, model, w, l, x, y, gate="top"):
        """gate is "top", "bottom" or None (the caller contacts the poly)."""
        name = "pmos" if model == "p" else "nmos"
        cell = pcells.get(name, w=f"{w:g}u", l=f"{l:g}u", ng=1)
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        self.x, self.y, self.w, self.l = x, y, w, l
        self.width = l + 0.68
        self.left = x + 0.15          # centre of the left contact column
        self.right = x + l + 0.53     # centre of the right contact column
        self.gate_x = x + 0.34 + l / 2
        if gate == "top":
            box(top, GATPOLY, x + 0.34, y + w, x + 0.34 + l, y + w + 0.48)
            self.gate_y = y + w + 0.33
        elif gate == "bottom":
            box(top, GATPOLY, x + 0.34, y, x + 0.34 + l, y - 0.48)
            self.gate_y = y - 0.33
        else:
            return
        gate_contact(top, self.gate_x, self.gate_y)

    @property
    def mid(self):
        return self.y + self.w / 2

    def strap(self, top, side, y0, y1):
        """Metal1 from a contact column to y0..y1 (beyond the active)."""
        x = self.left if side == "left" else self.right
        box(top, METAL1, x - 0.08, min(y0, self.y), x + 0.08, max(y1, self.y + self.w))


class Finger:
    """One single-finger device of a row, or a dummy with every terminal on one net."""

    def __init__(self, model, w, l, left, gate, right, body):
        self.model, self.w, self.l = model, w, l
        self.nets = {"left": left, "gate": gate, "right": right}
        self.body = body


class Rows:
    """Pairs of rows of fingers with their ties, wired on a channel between the two rows.

    The lower row has its ties below and its gates on top; the upper row is turned over.
    Every terminal of the lower row rises on Metal2, and every terminal of the upper row
    drops on Metal4, to its net's Metal3 track in the channel, so the two rows' wires never
    meet whatever their fingers' positions. A net that appears in more than one channel, or
    is a port, runs on a Metal4 spine at the left, where its tracks end.
    """

    GAP = 0.6           # between fingers of a group
    GROUP_GAP = 5.0     # between groups, room for a substrate tie column and well spacing

    def __init__(self, top, pcells, ports, apart=()):
        """apart: two nets whose tracks and spines are kept at opposite ends, each beside a supply."""
        self.top, self.pcells, self.ports = top, pcells, ports
        self.rank = {}
        if apart:
            self.rank = {apart[0]: 0, "vss": 0.5, "vdd": 1.5, apart[1]: 2}
        self.channels = []      # per channel: the points of each net and each net's track
        self.left_edge = 0.0

    def order(self, net):
        return self.rank.get(net, 1), net

    def place(self, groups, y_dev, height, upper, reach):
        """Draw the fingers, ties and wells of one row whose actives start at y_dev."""
        top = self.top
        riser = METAL4 if upper else METAL2

        def connect(net, x, y):
            via(top, x, y, riser)
            reach.setdefault(net, []).append((x, y, riser))

        # ties on the far side from the channel
        tie_y = y_dev + height + 0.6 if upper else y_dev - 1.1
        well_y0 = y_dev - (0.5 if upper else 1.4)
        well_y1 = y_dev + height + (1.4 if upper else 0.5)
        x = self.left_edge + 1.6
        for index, (well, fingers) in enumerate(groups):
            if index:
                column = x + self.GROUP_GAP / 2 - 0.3
                tap(top, column, min(tie_y, y_dev), column + 0.6, max(tie_y + 0.5, y_dev + height), substrate=True)
                connect("vss", column + 0.3, tie_y + 0.25)
                x += self.GROUP_GAP
            first = x
            for finger in fingers:
                mos = Mos(top, self.pcells, finger.model, finger.w, finger.l, x, y_dev,
                          gate="bottom" if upper else "top")
                connect(finger.nets["left"], mos.left, y_dev + finger.w / 2)
                connect(finger.nets["right"], mos.right, y_dev + finger.w / 2)
                connect(finger.nets["gate"], mos.gate_x, mos.gate_y)
                x += mos.width + self.GAP
            last = x - self.GAP
            tap(top, first - 1.0, tie_y, last, tie_y + 0.5, substrate=well is None)
            connect(fingers[0].body, first - 0.6, tie_y + 0.25)
            if well is not None:
                box(top, NWELL, first - 1.3, well_y0, last + 0.4, well_y1)
                box(top, PSD, first - 0.3, y_dev - 0.3, last + 0.3, y_dev + height + 0.3)
        self.right_edge = max(getattr(self, "right_edge", 0.0), x)

    def pair(self, y0, lower, upper=None):
        """Draw a lower row at base y0 and an optional upper row over their shared channel.

        Each row is a list of groups, (well net or None, [Finger, ...]). Returns the base of
        the next pair.
        """
        reach = {}
        low_height = max(f.w for _, fingers in lower for f in fingers)
        low_dev = y0 + 1.1
        self.place(lower, low_dev, low_height, False, reach)
        if upper:
            nets = set(reach) | {net for _, fingers in upper for f in fingers for net in f.nets.values()}
            nets |= {fingers[0].body for _, fingers in upper} | ({"vss"} if len(upper) > 1 else set())
        else:
            nets = set(reach)
        nets = sorted(nets, key=self.order)
        channel = low_dev + low_height + 1.1
        track_y = {net: channel + PITCH * i for i, net in enumerate(nets)}
        channel_top = channel + PITCH * (len(nets) - 1)
        if upper:
            up_height = max(f.w for _, fingers in upper for f in fingers)
            up_dev = channel_top + 1.1
            self.place(upper, up_dev, up_height, True, reach)
            end = up_dev + up_height + 1.1
        else:
            end = channel_top + 0.15
        for net, points in reach.items():
            for px, py, riser in points:
                vwire(self.top, riser, px, py, track_y[net])
                if riser == METAL4:
                    via(self.top, px, track_y[net], METAL4, METAL3)
                else:
                    via(self.top, px, track_y[net], METAL3, METAL2)
        self.channels.append((reach, track_y))
        return end + 2.4

    def spines(self):
        """Join each net's tracks over the channels on a Metal4 spine, and label the ports."""
        top = self.top
        seen = {}
        for reach, track_y in self.channels:
            for net in reach:
                seen.setdefault(net, []).append(track_y[net])
        spanning = sorted((net for net, ys in seen.items() if len(ys) > 1 or net in self.ports), key=self.order)
        spine_x = {net: self.left_edge - 0.6 * i for i, net in enumerate(spanning)}
        for reach, track_y in self.channels:
            for net, points in reach.items():
                xs = [px for px, _, _ in points]
                start = spine_x.get(net, min(xs))
                hwire(top, METAL3, start, max(xs), track_y[net])
                if net in spine_x:
                    via(top, spine_x[net], track_y[net], METAL4, METAL3)
        for net, x in spine_x.items():
            low, high = min(seen[net]), max(seen[net])
            vwire(top, METAL4, x, low - 1.0, high)
            if net in self.ports:
                label(top, METAL4, net, x, low - 1.0)
        missing = set(self.ports) - set(spine_x)
        if missing:
            raise ValueError(f"ports with no connection: {sorted(missing)}")
