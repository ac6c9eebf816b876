"""heila_dac layout"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (METAL1, METAL2, METAL3, NWELL, PSD, GATPOLY, PCells, Mos, box, gate_contact, hwire,  # noqa: E402
                 label, tap, via, vwire)

ROW = 1.5           # row pitch
BUS = 0.6           # bus pitch on Metal2
STACK = 5           # devices in a unit stack
UNIT_W, UNIT_L = 0.3, 10.0
SWITCH_W, SWITCH_L = 0.3, 1.0
FIXED = 6           # the fixed unit, steered to trn
REFERENCE = 38      # reference fingers, one on each middle row
DUMMIES = 2         # dummy rows at each end
TAP_EVERY = 16      # n-well tie rows between groups of unit rows


def unit_rows():
    """Bit of each of the 64 unit rows, mirrored about the middle.

    Pair j (0 in the middle) goes to the bit set by its lowest set bit, so each bit is
    spread over the array and its centroid is the array's.
    """
    rows = [None] * 64
    for j in range(32):
        low, high = 31 - j, 32 + j
        if j == 0:
            rows[low], rows[high] = 0, FIXED
            continue
        bit = 5 - ((j & -j).bit_length() - 1)
        rows[low] = rows[high] = bit
    return rows


def build(path):
    library = gdstk.Library("heila_dac", unit=1e-6, precision=1e-9)
    top = library.new_cell("heila_dac")
    pcells = PCells(library)

    # plan the rows
    units = unit_rows()
    plan = ["dummy"] * DUMMIES + ["tap"]
    for index, bit in enumerate(units):
        if index and index % TAP_EVERY == 0:
            plan.append("tap")
        plan.append(index)
    plan += ["tap"] + ["dummy"] * DUMMIES
    first_reference = (64 - REFERENCE) // 2
    live_reference = set(range(first_reference, first_reference + REFERENCE))

    # x positions of buses and devices
    gate_buses = [f"osbar{k}" for k in range(6)] + [f"ostrue{k}" for k in range(6)] + ["vdd", "vss"]
    x = 0.0
    bus_x = {}
    for name in gate_buses:
        bus_x[name] = x
        x += BUS
    bus_x["trp"] = x + 0.4
    switch_p_x = bus_x["trp"] + 0.5
    switch_n_x = switch_p_x + SWITCH_L + 0.68 + 0.6
    bus_x["trn"] = switch_n_x + SWITCH_L + 0.68 + 0.5
    x = bus_x["trn"] + 0.8
    unit_bus_x = {}
    for bit in range(7):
        unit_bus_x[bit] = x
        x += BUS
    device_x = []
    gap_bus_x = []
    x += 0.2
    for position in range(STACK):
        device_x.append(x)
        x += UNIT_L + 0.68
        if position < STACK - 1:
            gap_bus_x.append({bit: x + 0.5 + BUS * (bit - 1) for bit in range(1, 6)})
            x += 3.4
    vdd_x, ib_x = x + 0.5, x + 0.5 + BUS
    reference_x = ib_x + 0.5
    vdd2_x = reference_x + UNIT_L + 0.68 + 0.5
    right = vdd2_x + 0.5
    left = -0.5

    # draw the rows
    y = 0.0
    for row in plan:
        if row == "tap":
            tap(top, left, y, right, y + 0.5, substrate=False)
            for bus in (bus_x["vdd"], vdd_x, vdd2_x):
                via(top, bus, y + 0.25, METAL2)
            y += ROW
            continue
        live = row != "dummy"
        bit = units[row] if live else None
        mid = y + UNIT_W / 2

        # switches
        switch_p = Mos(top, pcells, "p", SWITCH_W, SWITCH_L, switch_p_x, y, gate="top")
        switch_n = Mos(top, pcells, "p", SWITCH_W, SWITCH_L, switch_n_x, y, gate="bottom")
        if not live:
            gate_p = gate_n = "vdd"
        elif bit == FIXED:
            gate_p, gate_n = "vdd", "vss"
        else:
            gate_p, gate_n = f"osbar{bit}", f"ostrue{bit}"
        hwire(top, METAL1, bus_x[gate_p], switch_p.gate_x, switch_p.gate_y)
        via(top, bus_x[gate_p], switch_p.gate_y, METAL2)
        hwire(top, METAL1, bus_x[gate_n], switch_n.gate_x, switch_n.gate_y)
        via(top, bus_x[gate_n], switch_n.gate_y, METAL2)
        if live:
            hwire(top, METAL1, bus_x["trp"], switch_p.left, mid)
            via(top, bus_x["trp"], mid, METAL2)
            hwire(top, METAL1, switch_p.right, switch_n.left, mid)
            hwire(top, METAL1, switch_n.right, bus_x["trn"], mid)
            via(top, bus_x["trn"], mid, METAL2)
        else:
            hwire(top, METAL1, switch_p.left, switch_n.right, mid)
            box(top, METAL1, switch_p.left - 0.08, y, switch_p.left + 0.08, switch_p.gate_y)

        # unit stack
        stack = [Mos(top, pcells, "p", UNIT_W, UNIT_L, device_x[k], y, gate="top") for k in range(STACK)]
        if live:
            junction = (switch_p.right + switch_n.left) / 2
            hwire(top, METAL3, junction, stack[0].left, mid)
            via(top, junction, mid, METAL3)
            via(top, stack[0].left, mid, METAL3)
            via(top, unit_bus_x[bit], mid, METAL3, METAL2)
            for k in range(STACK - 1):
                hwire(top, METAL1, stack[k].right, stack[k + 1].left, mid)
                if bit not in (0, FIXED):
                    via(top, gap_bus_x[k][bit], mid, METAL2)
            hwire(top, METAL1, stack[-1].right, vdd_x, mid)
            hwire(top, METAL1, stack[0].gate_x, ib_x, stack[0].gate_y)
            via(top, ib_x, stack[0].gate_y, METAL2)
        else:
            hwire(top, METAL1, stack[0].left, vdd_x, mid)
            hwire(top, METAL1, stack[0].gate_x, vdd_x, stack[0].gate_y)
            via(top, vdd_x, stack[0].gate_y, METAL2)
        via(top, vdd_x, mid, METAL2)

        # reference finger, or a dummy at its place
        reference = Mos(top, pcells, "p", UNIT_W, UNIT_L, reference_x, y, gate="top")
        if live and row in live_reference:
            hwire(top, METAL1, ib_x, reference.left, mid)
            via(top, ib_x, mid, METAL2)
            hwire(top, METAL1, ib_x, reference.gate_x, reference.gate_y)
            hwire(top, METAL1, reference.right, vdd2_x, mid)
        else:
            hwire(top, METAL1, reference.left, vdd2_x, mid)
            hwire(top, METAL1, reference.gate_x, vdd2_x, reference.gate_y)
            via(top, vdd2_x, reference.gate_y, METAL2)
        via(top, vdd2_x, mid, METAL2)

        box(top, PSD, switch_p_x - 0.3, y - 0.3, reference_x + UNIT_L + 0.98, y + UNIT_W + 0.3)
        y += ROW
    array_top = y - ROW + 0.8
    box(top, NWELL, left - 0.4, -0.9, right + 0.4, array_top + 0.4)

    # code inverters below the array
    tracks = [f"os{k}" for k in range(6)] + [f"osbar{k}" for k in range(6)] + [f"ostrue{k}" for k in range(6)]
    track_y = {name: -2.4 - 0.6 * i for i, name in enumerate(tracks)}
    p_y = min(track_y.values()) - 2.9
    n_y = p_y - 1.5
    reach = {name: [] for name in tracks}
    x = bus_x["vss"] + 2.0
    for k in range(6):
        for source, drain in ((f"os{k}", f"osbar{k}"), (f"osbar{k}", f"ostrue{k}")):
            pmos = Mos(top, pcells, "p", 0.6, 1.0, x, p_y, gate=None)
            nmos = Mos(top, pcells, "n", 0.3, 1.0, x, n_y, gate=None)
            box(top, GATPOLY, x + 0.34, n_y + 0.3, x + 1.34, p_y)
            gate_y = p_y - 0.6
            gate_contact(top, pmos.gate_x, gate_y)
            box(top, METAL1, pmos.left - 0.08, n_y, pmos.left + 0.08, p_y + 0.6)
            box(top, METAL1, pmos.right - 0.08, p_y + 0.6, pmos.right + 0.08, p_y + 1.3)
            box(top, METAL1, nmos.right - 0.08, n_y - 0.8, nmos.right + 0.08, n_y)
            via(top, pmos.gate_x, gate_y, METAL2)
            vwire(top, METAL2, pmos.gate_x, gate_y, track_y[source])
            via(top, pmos.gate_x, track_y[source], METAL3, METAL2)
            via(top, pmos.left, gate_y, METAL2)
            vwire(top, METAL2, pmos.left, gate_y, track_y[drain])
            via(top, pmos.left, track_y[drain], METAL3, METAL2)
            reach[source].append(pmos.gate_x)
            reach[drain].append(pmos.left)
            x += 2.7
    inverters_right = x

    # n-well tie over the inverters and substrate tie under them
    tap(top, left, p_y + 1.2, inverters_right, p_y + 1.7, substrate=False)
    box(top, NWELL, left - 0.4, p_y - 0.4, inverters_right + 0.4, p_y + 2.1)
    box(top, PSD, x - 2.7 * 12 - 0.3, p_y - 0.3, inverters_right, p_y + 0.9)
    tap(top, left, n_y - 1.2, inverters_right, n_y - 0.7, substrate=True)

    # gate buses down to their tracks, supplies to the ties
    for name in gate_buses[:12]:
        vwire(top, METAL2, bus_x[name], track_y[name], array_top)
        via(top, bus_x[name], track_y[name], METAL3, METAL2)
        reach[name].append(bus_x[name])
    vwire(top, METAL2, bus_x["vdd"], p_y + 1.45, array_top)
    via(top, bus_x["vdd"], p_y + 1.45, METAL2)
    vwire(top, METAL2, bus_x["vss"], n_y - 0.95, array_top)
    via(top, bus_x["vss"], n_y - 0.95, METAL2)
    for name in tracks:
        start = left if name.startswith("os") and name[2].isdigit() else min(reach[name])
        hwire(top, METAL3, start, max(reach[name]), track_y[name])
    for name in tracks[:6]:
        label(top, METAL3, name, left, track_y[name])

    # array buses
    bottom = -0.6
    for bus in [bus_x["trp"], bus_x["trn"], vdd_x, ib_x, vdd2_x] + list(unit_bus_x.values()):
        vwire(top, METAL2, bus, bottom, array_top)
    for buses in gap_bus_x:
        for bus in buses.values():
            vwire(top, METAL2, bus, bottom, array_top)
    label(top, METAL2, "trp", bus_x["trp"], bottom)
    label(top, METAL2, "trn", bus_x["trn"], bottom)
    label(top, METAL2, "ib", ib_x, bottom)
    label(top, METAL2, "vdd", vdd_x, bottom)
    label(top, METAL2, "vss", bus_x["vss"], n_y - 0.95)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/heila_dac.gds"))
