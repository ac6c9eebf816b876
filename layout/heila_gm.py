"""heila_gm layout"""

import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Finger, PCells, Rows  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["vdd", "vss", "inp", "inn", "out", "ib", "vgpp", "vgpn", "trp", "trn"]


def devices(netlist):
    """Read each instance of the subcircuit: nets, model, width and length in um, fingers."""
    found = {}
    for line in netlist.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        found[words[0][1:]] = {
            "nets": words[1:5], "model": "p" if words[5].endswith("pmos") else "n",
            "w": float(sizes["w"].rstrip("u")), "l": float(sizes["l"].rstrip("u")), "ng": int(sizes["ng"]),
        }
    return found


class Plan:
    """Hands out the fingers of each device once, and checks that none is left over."""

    def __init__(self, found):
        self.found = found
        self.left = {name: list(range(device["ng"])) for name, device in found.items()}

    def take(self, name, count=None):
        device = self.found[name]
        drain, gate, source, body = device["nets"]
        count = len(self.left[name]) if count is None else count
        taken = [self.left[name].pop(0) for _ in range(count)]
        return [Finger(device["model"], round(device["w"] / device["ng"], 2), device["l"], drain, gate, source, body)
                for _ in taken]

    def dummy(self, name, net):
        device = self.found[name]
        return Finger(device["model"], round(device["w"] / device["ng"], 2), device["l"], net, net, net, net)

    def levels(self, prefix):
        return sorted((name for name in self.found if re.fullmatch(prefix + r"\d+", name)),
                      key=lambda name: int(name[len(prefix):]))

    def check(self):
        unplaced = {name: left for name, left in self.left.items() if left}
        if unplaced:
            raise ValueError(f"fingers not placed: {unplaced}")


def width(fingers):
    return sum(finger.l + 0.68 + Rows.GAP for finger in fingers)


def interleave(plan, first, second, flip):
    """Fingers of two matched devices alternating, the order turned on every other row."""
    a, b = plan.take(first), plan.take(second)
    if flip:
        a, b = b, a
    out = []
    for i in range(max(len(a), len(b))):
        out += a[i:i + 1] + b[i:i + 1]
    return out


def build(path, netlist):
    library = gdstk.Library("heila_gm", unit=1e-6, precision=1e-9)
    top = library.new_cell("heila_gm")
    plan = Plan(devices(netlist))
    # keep the two wells' wiring apart, so the layout adds little coupling from in to nf
    rows = Rows(top, PCells(library), PORTS, apart=("inp", "inn"))

    # keep each gate net on its own well's side, so gm1's split gate nets stay apart too
    rows.rank.update({"vgpp": 0.25, "vgpn": 1.75})
    plan_rows = []

    # sink stacks and their bias copies, one stack level in one or more rows
    # Split a level into rows no wider than the input pair's row, so the cell stays compact.
    inputs = plan.found["inputp"]
    limit = (2 * inputs["ng"] + 2) * (inputs["l"] + 1.28) + 3 * Rows.GROUP_GAP
    sinks_a, sinks_b = plan.levels("sinka"), plan.levels("sinkb")
    copies = [plan.levels(prefix) for prefix in ("diodn", "tailcopy", "followsink", "biasp")]
    for level, (a, b) in enumerate(zip(sinks_a, sinks_b)):
        first = plan.take(copies[0][level])
        matched = interleave(plan, a, b, level % 2)
        last = plan.take(copies[1][level]) + plan.take(copies[2][level]) + plan.take(copies[3][level])
        parts = max(1, math.ceil(width(first + matched + last) / limit))
        size = math.ceil(len(matched) / parts / 2) * 2
        for part in range(parts):
            fingers = [plan.dummy(a, "vss")] + (first if part == 0 else [])
            fingers += matched[part * size:(part + 1) * size]
            fingers += (last if part == parts - 1 else []) + [plan.dummy(a, "vss")]
            name = f"sink level {level + 1}" + (f", part {part + 1} of {parts}" if parts > 1 else "")
            plan_rows.append((name, [(None, fingers)]))

    # cascodes, cascode amplifier loads and the fold follower
    fingers = [plan.dummy("cascodea", "vss")] + interleave(plan, "cascodea", "cascodeb", False)
    for side in "ab":
        for name in plan.levels(f"auxdiod{side}") + plan.levels(f"auxload{side}"):
            fingers += plan.take(name)
    fingers += plan.take("follow") + [plan.dummy("cascodea", "vss")]
    plan_rows.append(("cascodes", [(None, fingers)]))

    # PMOS mirror, its cascodes and their bias stack
    fingers = [plan.dummy("mirrora1", "vdd")]
    for level in range(len(plan.levels("mirrora"))):
        fingers += interleave(plan, f"mirrora{level + 1}", f"mirrorb{level + 1}", level % 2)
    fingers += [plan.dummy("mirrora1", "vdd")]
    fingers += interleave(plan, "cascodepa", "cascodepb", False)
    for name in plan.levels("diodp"):
        fingers += plan.take(name)
    plan_rows.append(("mirror", [("vdd", fingers)]))

    # cascode amplifier inputs and their compensation
    fingers = []
    for side in "ab":
        fingers += plan.take(f"auxsense{side}") + plan.take(f"auxref{side}") + plan.take(f"comp{side}")
    plan_rows.append(("cascode amplifiers", [("vdd", fingers)]))

    # reference-finger devices: the tail around its diode, the reference, the sink bias and the amplifier tails
    tail, diode = plan.take("tail"), plan.take("taildiode")
    total = len(tail) + len(diode)
    places = {int((i + 0.5) * total / len(diode)) for i in range(len(diode))}
    fingers = [plan.dummy("tail", "vdd")]
    fingers += [diode.pop() if i in places else tail.pop() for i in range(total)]
    fingers += plan.take("ref") + plan.take("biasn") + plan.take("auxtaila") + plan.take("auxtailb")
    fingers += [plan.dummy("tail", "vdd")]
    plan_rows.append(("tail and reference", [("vdd", fingers)]))

    # input pair, each half in its own well, ABBA with a substrate tie between the wells
    half_p = plan.found["inputp"]["ng"] // 2
    half_n = plan.found["inputn"]["ng"] // 2
    groups = [("inp", [plan.dummy("inputp", "inp")] + plan.take("inputp", half_p)),
              ("inn", plan.take("inputn", half_n)),
              ("inn", plan.take("inputn")),
              ("inp", plan.take("inputp") + [plan.dummy("inputp", "inp")])]
    plan_rows.append(("input pair", groups))
    plan.check()

    # draw the rows in pairs, each pair on one channel
    y = 0.0
    for index in range(0, len(plan_rows), 2):
        (low_name, lower), *rest = plan_rows[index:index + 2]
        upper_name, upper = rest[0] if rest else ("", None)
        print(f"  rows: {low_name}" + (f", {upper_name} turned over" if upper else ""))
        y = rows.pair(y, lower, upper)
    rows.spines()
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/heila_gm.gds", ROOT / "spice/heila_gm.spice")
