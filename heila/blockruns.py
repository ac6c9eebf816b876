"""Transistor runs behind the HEILA model"""

import math
import re
from pathlib import Path

import numpy as np

from heila import measure, sim, trim
from heila.session import Session
from heila.tester import LOGIC_NAME, read_state

# A gm cell alone does not converge with abstol 1e-15, so its offset is read as output current
PROBE_OPTIONS = "reltol=1e-6 vntol=1e-7 itl1=400"
SWEEP = "dec 10 10 100k"
NOISE_SWEEP = "dec 10 10 10k"
STEP_V = 1e-3
NEGLIGIBLE = 1e-3

# Threshold and current-factor mismatch per device, sg13g2_moslv_mismatch.lib
AVT = {"nmos": 3.9e-3 * 1e-6, "pmos": 2.2e-3 * 1e-6}
AU = {"nmos": 5e-3 * 1e-6, "pmos": 3.3e-3 * 1e-6}

NODES = ("inw", "n1", "nf")
GATES = ("vgp1p", "vgp1n", "vgp2", "vgp3", "vgpb")
PINS = ("inp", "inn", "gpp", "gpn", "out")
SIGNAL_PINS = ("inp", "inn", "out")

# Each cell's pins in the filter: inputs, output, gates, reference device
CELLS = {
    "gm1": dict(inp="inw", inn="nf", out="n1", gpp="vgp1p", gpn="vgp1n", ref="xgm1.xref"),
    "gm2": dict(inp="n1", inn="nf", out="nf", gpp="vgp2", gpn="vgp2", ref="xgm2.xref"),
    "gm3": dict(inp="nf", inn="n1", out="n1", gpp="vgp3", gpn="vgp3", ref="xgm3.xref"),
}
BUFFER = dict(inp="nf", gp="vgpb", ref="xbuf.xmpb")
DAC_REF = "xdac.xref"

# Probe pins and the filter nets whose values start them
PIN_NETS = {
    "gm": {"trp_gm1": "xdut.trp", "trn_gm1": "xdut.trn", "dtrp": "xdut.trp", "dtrn": "xdut.trn",
           "trp_gm2": "xdut.open2p", "trn_gm2": "xdut.open2n", "trp_gm3": "xdut.open3p",
           "trn_gm3": "xdut.open3n", "ib_gm1": "xdut.ib_gm1", "ib_gm2": "xdut.ib_gm2",
           "ib_gm3": "xdut.ib_gm3", "dib": "xdut.ib_dac"},
    "buf": {"ib_buf": "xdut.ib_buf", "out_buf": "out", "adc_buf": "adc"},
}

# AC current into each node of the filter, off until the admittance runs
INJECTION = "\n".join(f"iy{node} 0 xdut.{node} dc 0 ac 0" for node in NODES)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def parse(text, names):
    """The named 'name = number' lines of an answer; a missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as exc:
                raise sim.SimulationError(f"unreadable figure line: {line.strip()!r}") from exc
            if not math.isfinite(value):
                raise sim.SimulationError(f"figure {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise sim.SimulationError(f"no {', '.join(missing)} in the answer")
    return found


def read_columns(path, columns):
    """wrdata's file: frequency then (real, imag) pairs, one per vector, as complex columns."""
    try:
        if not Path(path).read_text().strip():
            raise sim.SimulationError(f"{path}: empty")
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise sim.SimulationError(f"{path}: unreadable ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != 3 * columns or not np.all(np.isfinite(data)):
        raise sim.SimulationError(f"{path}: expected {columns} complex columns, "
                                  f"got shape {data.shape}")
    frequency = data[:, 0]
    values = np.stack([data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)], axis=1)
    return frequency, values


def cell_devices(netlist, cell):
    """(name, kind, area in m2) of every MOS device of one subcircuit."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise sim.SimulationError(f"{netlist}: no subcircuit {cell}")
    devices = []
    for line in match.group(0).splitlines():
        found = re.match(r"^(x\S+)\s.*\bsg13_lv_(nmos|pmos)\b(.*)$", line, re.I)
        if not found:
            continue
        sizes = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.]+)u", found.group(3)))
        if set(sizes) != {"w", "l"}:
            raise sim.SimulationError(f"{cell}: no w and l on {found.group(1)}")
        devices.append((found.group(1).lower(), found.group(2).lower(),
                        float(sizes["w"]) * float(sizes["l"]) * 1e-12))
    if not devices:
        raise sim.SimulationError(f"{netlist}: no devices in {cell}")
    return devices


def cutoff_string(netlist):
    """Lengths of the bias resistor's switched segments (bit 0 first) and of its fixed part, in um.

    Every piece is rppd of one width, so a length stands for a resistance.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+heila_bias\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise sim.SimulationError(f"{netlist}: no subcircuit heila_bias")
    segments, fixed = {}, 0.0
    for name, length in re.findall(r"^x(segment\d+|fixed\d+)\s.*\brppd\b.*?\bl\s*=\s*([0-9.]+)u", match.group(0),
                                   re.M | re.I):
        if name.startswith("segment"):
            segments[int(name[7:])] = float(length)
        else:
            fixed += float(length)
    if sorted(segments) != list(range(trim.FC_BITS)) or fixed <= 0:
        raise sim.SimulationError(f"{netlist}: heila_bias has no {trim.FC_BITS}-segment cutoff string")
    return [segments[bit] for bit in range(trim.FC_BITS)], fixed


# Filter runs

def filter_state(tester):
    """Node voltages and reference currents that the probes copy, and the whole saved state."""
    nodes = ["in", "out"] + [f"xdut.{n}" for n in ("inw", "n1", "nf", "vgp1p", "vgp1n", "vgp2",
                                                   "vgp3", "vgpb")]
    commands = ["op"]
    names = []
    for node in nodes:
        name = "v_" + node.replace("xdut.", "")
        commands += echo(name, f"v({node})")
        names.append(name)
    for name, device in [("i_gm1", CELLS["gm1"]["ref"]), ("i_gm2", CELLS["gm2"]["ref"]),
                         ("i_gm3", CELLS["gm3"]["ref"]), ("i_buf", BUFFER["ref"]),
                         ("i_dac", DAC_REF)]:
        commands += echo(name, f"abs(@n.xdut.{device}.nsg13_lv_pmos[ids])")
        names.append(name)
    tester.operating_point()
    values = parse(tester.session.send(commands + ["wrnodev filter_state.ic"]), names)
    nets = read_state((Path(tester.folder) / "filter_state.ic").read_text())
    return values, nets


def filter_response(tester):
    """-3 dB frequency of out against 10 Hz."""
    frequency, gain = tester.sweep(start=10.0, stop=1e5, per_decade=100)
    return measure.corner_frequency(frequency, gain)


def filter_admittance(tester, folder):
    """Node admittance matrix of inw, n1 and nf over frequency, the source held at AC ground,
    and the gate nets' transfer from those nodes.

    A unit current goes into one node at a time; the three responses are a column of the
    impedance matrix, whose inverse is the admittance matrix.
    """
    commands = ["alter @vsrc[acmag]=0"]
    for node in NODES:
        commands += [f"alter @iy{node}[acmag]=1", f"ac {SWEEP}",
                     f"wrdata z_{node}.dat " + " ".join(f"v(xdut.{n})" for n in NODES + GATES),
                     f"alter @iy{node}[acmag]=0"]
    commands += ["alter @vsrc[acmag]=1"]
    tester.session.send(commands)
    columns = []
    frequency = None
    for node in NODES:
        f, values = read_columns(Path(folder) / f"z_{node}.dat", len(NODES) + len(GATES))
        if frequency is not None and not np.allclose(f, frequency):
            raise sim.SimulationError("admittance sweeps differ in frequency")
        frequency = f
        columns.append(values)
    response = np.stack(columns, axis=2)
    nodes, gates = response[:, :len(NODES), :], response[:, len(NODES):, :]
    admittance = np.linalg.inv(nodes)
    # each gate net's voltage per volt on each node
    return frequency, admittance, gates @ admittance


def filter_noise(tester):
    """Input-referred noise from 10 Hz to 10 kHz by .noise."""
    answer = tester.session.send([f"noise v(out) vsrc {NOISE_SWEEP}"] + echo("in_noise", "inoise_total"))
    return parse(answer, ["in_noise"])["in_noise"]


# Block probes

def probe_deck(header, netlist, state, nets, temp, vdd, part):
    """The gm cells with the DAC on gm1's fold, or the buffer, alone at their bias in the filter.

    Every inner net of a probe starts from its value in the filter, because from zero the
    probes fall into gmin stepping and take tens of seconds.
    """
    instances = ("xgm1", "xgm2", "xgm3", "xdac") if part == "gm" else ("xbuf",)
    lines = [f"HEILA {part} probes", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".temp {temp}", f".param vdd={vdd}",
             f".options {PROBE_OPTIONS}", "vsupply vdd 0 {vdd}"]
    for net, volts in nets.items():
        instance, _, inner = net.partition(".")[2].partition(".")
        if not (net.startswith("xdut.") and instance in instances and inner):
            continue
        # start the DAC's logic from its code's levels, which follow a code change
        if instance == "xdac" and LOGIC_NAME.search(inner):
            bit = int(inner[-1])
            level = f"dac_b{bit}" if inner.startswith("ostrue") else f"(1 - dac_b{bit})"
            lines.append(f".nodeset v(xdac.{inner})={{vdd * {level}}}")
        else:
            lines.append(f".nodeset v({instance}.{inner})={volts:.6g}")
    for probe, net in PIN_NETS[part].items():
        if net not in nets:
            raise sim.SimulationError(f"the filter's state holds no {net}")
        lines.append(f".nodeset v({probe})={nets[net]:.6g}")
    if part == "gm":
        lines += gm_probes(state, vdd)
    else:
        lines += ["* buffer as a follower into the ADC",
                  f"vinp_buf inp_buf 0 dc {state['v_' + BUFFER['inp']]:.9g} ac 0",
                  f"vgp_buf gp_buf 0 dc {state['v_' + BUFFER['gp']]:.9g} ac 0",
                  f"iref_buf ib_buf 0 {state['i_buf']:.9g}",
                  "xbuf vdd 0 inp_buf out_buf out_buf ib_buf gp_buf heila_buf",
                  "radc out_buf adc_buf 500", "cadc adc_buf 0 2p"]
    return "\n".join(lines) + "\n.end\n"


def gm_probes(state, vdd):
    lines = []
    for cell, pins in CELLS.items():
        v = {key: state["v_" + pins[key]] for key in ("inp", "inn", "out", "gpp", "gpn")}
        lines += [
            f"* {cell}",
            f"vinp_{cell} inp_{cell} 0 dc {v['inp']:.9g} ac 0",
            f"vinn_{cell} inn_{cell} 0 dc {v['inn']:.9g} ac 0",
            f"vout_{cell} out_{cell} 0 dc {v['out']:.9g} ac 0",
            f"vgpp_{cell} gpp_{cell} 0 dc {v['gpp']:.9g} ac 0",
            f"vgpn_{cell} gpn_{cell} 0 dc {v['gpn']:.9g} ac 0",
            f"iref_{cell} ib_{cell} 0 {state['i_' + cell]:.9g}",
            f"hsense_{cell} sense_{cell} 0 vout_{cell} 1e6",
            f"x{cell} vdd 0 inp_{cell} inn_{cell} out_{cell} ib_{cell} gpp_{cell} gpn_{cell} "
            f"trp_{cell} trn_{cell} heila_gm",
        ]
    bits = " ".join(f"dos{bit}" for bit in range(trim.OS_BITS))
    lines += ["* DAC on gm1's fold at mid code, through ammeters",
              "vmeterp trp_gm1 dtrp 0", "vmetern trn_gm1 dtrn 0",
              f"iref_dac dib 0 {state['i_dac']:.9g}"]
    lines += [f".param dac_b{bit}={trim.OS_MID >> bit & 1}" for bit in range(trim.OS_BITS)]
    lines += [f"vos{bit} dos{bit} 0 {{vdd * dac_b{bit}}}" for bit in range(trim.OS_BITS)]
    lines += [f"xdac vdd 0 {bits} dib dtrp dtrn heila_dac"]
    return lines


def offsets(keys, state, gm):
    """Input offset expressions: a gm cell's output current over its gm less the input difference
    it was given, and the follower's out against in."""
    table = {}
    for key in keys:
        if key == "buf":
            table[key] = "v(out_buf) - v(inp_buf)"
            continue
        pins = CELLS[key]
        given = state["v_" + pins["inp"]] - state["v_" + pins["inn"]]
        table[key] = f"i(vout_{key}) / {gm[key]:.9g} - {given:.9g}"
    return table


def probe_point(session, state, gm, part):
    """Systematic offsets at the probes' bias, with the DAC's fold currents and gm1's well current."""
    keys = list(CELLS) if part == "gm" else ["buf"]
    commands = ["op"]
    names = []
    for key, expression in offsets(keys, state, gm).items():
        commands += echo(f"vos_{key}", expression)
        names.append(f"vos_{key}")
    if part == "gm":
        commands += echo("idac_p", "i(vmeterp)") + echo("idac_n", "i(vmetern)")
        commands += echo("iwell_gm1", "-i(vinp_gm1)")
        names += ["idac_p", "idac_n", "iwell_gm1"]
    return parse(session.send(commands), names)


def dac_unit(session, state, gm):
    """One DAC unit from the fold difference at codes 32 and 33 (bit 0 moves two units), and the
    change of gm1's own offset over that code step."""
    readings = []
    expression = offsets(["gm1"], state, gm)["gm1"]
    for code in (trim.OS_MID, trim.OS_MID + 1, trim.OS_MID):
        commands = [f"alterparam dac_b{bit}={code >> bit & 1}" for bit in range(trim.OS_BITS)]
        commands += ["reset", "op"] + echo("dac_difference", "i(vmeterp) - i(vmetern)")
        commands += echo("dac_offset", expression)
        readings.append(parse(session.send(commands), ["dac_difference", "dac_offset"]))
    unit = (readings[1]["dac_difference"] - readings[0]["dac_difference"]) / 2
    step = readings[1]["dac_offset"] - readings[0]["dac_offset"]
    return unit, step


def probe_admittances(session, folder):
    """Current into each gm cell's inp, inn and out per volt on each of its pins, over frequency.

    The result maps (cell, pin driven) to an array of [frequency, pin] with the pins in the
    order of SIGNAL_PINS. A source's current runs from its + node through it, so the current
    into the cell's pin is minus the source's.
    """
    cells = list(CELLS)
    result = {}
    for pin in PINS:
        commands = [f"alter @v{pin}_{cell}[acmag]=1" for cell in cells]
        vectors = [f"i(v{signal}_{cell})" for cell in cells for signal in SIGNAL_PINS]
        commands += [f"ac {SWEEP}", f"wrdata probe_{pin}.dat " + " ".join(vectors)]
        commands += [f"alter @v{pin}_{cell}[acmag]=0" for cell in cells]
        session.send(commands)
        frequency, values = read_columns(Path(folder) / f"probe_{pin}.dat", len(vectors))
        for k, cell in enumerate(cells):
            result[(cell, pin)] = -values[:, k * len(SIGNAL_PINS):(k + 1) * len(SIGNAL_PINS)]
    return frequency, result


def buffer_admittance(session, folder):
    """Current into the follower's input well per volt on its input and on its gate net."""
    result = {}
    for pin, source in (("inp", "vinp_buf"), ("gp", "vgp_buf")):
        session.send([f"alter @{source}[acmag]=1", f"ac {SWEEP}", f"wrdata buffer_{pin}.dat i(vinp_buf)",
                      f"alter @{source}[acmag]=0"])
        frequency, values = read_columns(Path(folder) / f"buffer_{pin}.dat", 1)
        result[pin] = -values[:, 0]
    return frequency, result


def probe_noise(session, folder, part):
    """Input-referred noise density of each gm cell or of the buffer, V/sqrt(Hz)."""
    density = {}
    frequency = None
    if part == "gm":
        runs = [(cell, f"v(sense_{cell})", f"vinp_{cell}") for cell in CELLS]
    else:
        runs = [("buf", "v(out_buf)", "vinp_buf")]
    for key, output, source in runs:
        name = f"noise_{key}.dat"
        session.send([f"noise {output} {source} {NOISE_SWEEP}", "setplot previous",
                      f"wrdata {name} inoise_spectrum"])
        try:
            data = np.loadtxt(Path(folder) / name, ndmin=2)
        except (OSError, ValueError) as exc:
            raise sim.SimulationError(f"{name}: unreadable ({exc})") from exc
        if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
            raise sim.SimulationError(f"{name}: no noise spectrum")
        frequency = data[:, 0]
        density[key] = data[:, 1]
    return frequency, density


def offset_shares(session, netlist, state, gm, part):
    """Each probe's input offset per volt of device threshold, with the device's ID/gm.

    Every device of a stack has its own draw, so each is stepped alone. The three gm cells
    step the same device together, since they are separate circuits. A stack whose devices
    stepped all at once, and its first device alone, both move every offset by less than
    NEGLIGIBLE (the bias stacks) is given that shift shared out, which saves most of the runs.
    """
    cell, keys = ("heila_gm", list(CELLS)) if part == "gm" else ("heila_buf", ["buf"])
    expressions = offsets(keys, state, gm)
    base = parse(session.send(["op"] + sum((echo(f"base_{k}", e) for k, e in expressions.items()), [])),
                 [f"base_{k}" for k in keys])

    def step(members):
        instances = [f"@n.x{key}.{device}.nsg13_lv_{kind}" for device, kind, _ in members for key in keys]
        commands = [f"alter {instance}[delvto] = {STEP_V}" for instance in instances] + ["op"]
        names = []
        for key, expression in expressions.items():
            commands += echo(f"shift_{key}", f"({expression}) - {base[f'base_{key}']:.12g}")
            names.append(f"shift_{key}")
        commands += [f"alter {instance}[delvto] = 0" for instance in instances]
        found = parse(session.send(commands), names)
        return {key: found[f"shift_{key}"] / STEP_V for key in keys}

    def ratios(device, kind):
        commands, names = [], []
        for key in keys:
            instance = f"@n.x{key}.{device}.nsg13_lv_{kind}"
            commands += echo(f"ratio_{key}", f"abs({instance}[ids] / {instance}[gm])")
            names.append(f"ratio_{key}")
        found = parse(session.send(commands), names)
        return {key: found[f"ratio_{key}"] for key in keys}

    stacks = {}
    for device in cell_devices(netlist, cell):
        stacks.setdefault(re.sub(r"\d+$", "", device[0]), []).append(device)
    shares = {key: [] for key in keys}
    for members in stacks.values():
        sensitivities = {}
        negligible = False
        if len(members) > 1:
            together, first = step(members), step(members[:1])
            negligible = all(abs(together[k]) < NEGLIGIBLE and abs(first[k]) < NEGLIGIBLE for k in keys)
            if negligible:
                sensitivities = {m[0]: {k: together[k] / len(members) for k in keys} for m in members}
            else:
                sensitivities[members[0][0]] = first
        for device, kind, area in members:
            if device not in sensitivities:
                sensitivities[device] = step([(device, kind, area)])
            # the current-factor part of a negligible stack is taken from its first device
            if not negligible or device == members[0][0]:
                ratio = ratios(device, kind)
            for key in keys:
                shares[key].append(dict(device=device, kind=kind, area=area,
                                        sensitivity=sensitivities[device][key], ratio=ratio[key]))
    return shares
