"""ngspice back end of the production tester"""

import math
import os
import re
from pathlib import Path

import numpy as np

from heila import sim, trim
from heila.session import Session

IN_V = 0.6
READ_OPTIONS = "reltol=1e-6 abstol=1e-12 vntol=1e-7 itl1=400"
LOGIC_MARGIN = 0.1
# Each inverter output inside the macro is held at its code's level by a conductance that the
# control source ctl scales: 1 mS at ctl = 1 outweighs the inverter while Newton starts from the
# saved state, and at ctl = 0 it carries no current at all
CLAMP_SIEMENS = 1e-3
STATE_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*([-+0-9.eE]+)\s*$")


def logic_levels(os_code, fc_code, vdd):
    """Voltage of every inverter output inside the macro for a pair of codes."""
    levels = {}
    for bit in range(trim.OS_BITS):
        value = os_code >> bit & 1
        levels[f"xdut.xdac.osbar{bit}"] = vdd * (1 - value)
        levels[f"xdut.xdac.ostrue{bit}"] = vdd * value
    for bit in range(trim.FC_BITS):
        levels[f"xdut.xbias.fc{bit}_bar"] = vdd * (1 - (fc_code >> bit & 1))
    return levels


LOGIC_NAME = re.compile(r"bar|true|sel")


def read_state(text):
    """wrnodev's lines as {net: volts}; a line that is not one fails."""
    state = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = STATE_LINE.match(line)
        if not match:
            raise sim.SimulationError(f"unreadable saved state line: {line!r}")
        state[match.group(1)] = float(match.group(2))
    if not any("." in net for net in state):
        raise sim.SimulationError("saved state holds no node of the macro")
    return state


def filter_bench(in_volts, os_code, fc_code, temp):
    """The macro between a 10 kOhm source and the ADC's 2 pF, code pins from vdd or 0.

    The supply is vdd plus a line in temperature through the load's temperature, whose slope
    is zero except while one DC sweep walks supply and temperature together.
    """
    return (f"vsrc src 0 dc {{vin}} ac 1\n"
            "vvdd vdd sup {vdd}\n"
            "bsupply_line sup 0 v=v(slope)*(temper-v(tload))\n"
            "vslope slope 0 dc 0\n"
            f"vtload tload 0 dc {temp}\n"
            f".include {sim.ROOT / 'tb' / 'common' / 'macro.inc'}\n"
            f".param vin={in_volts} os={os_code} fc={fc_code}\n")


class NgspiceTester(trim.Tester):
    """One die in one ngspice session: a power-up transient, then DC and AC readings."""

    def __init__(self, header, netlist, folder, temp=27.0, vdd=1.2, in_volts=IN_V, extra=""):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise trim.TrimError(f"missing {path}")
        self.folder = Path(folder)
        self.temp, self.vdd, self.in_volts = temp, vdd, in_volts
        # bench elements beside the filter, such as probes that carry no DC
        self.extra = extra.strip()
        self.codes = (trim.OS_MID, trim.FC_MID)
        self.loaded = None
        self.circuit = None
        self.decks = 0
        self.last = None
        self.session = Session(self.folder)
        self.power_up()

    def close(self):
        self.session.close()

    def power_up(self):
        """Ramp the supply at the present conditions and load the reading deck from its end."""
        print(f"tester: power-up at {self.temp} C, {self.vdd} V, in {self.in_volts} V, "
              f"os={self.codes[0]} fc={self.codes[1]}", flush=True)
        deck = powerup_deck(self.header, self.netlist, self.in_volts, self.temp, self.vdd, self.codes)
        (self.folder / "powerup.sp").write_text(deck)
        self.source("powerup.sp")
        self.load(ready_state(self.folder / "powerup.ic"))

    def load(self, state):
        """Source a static deck whose nodesets are a saved state, the logic at the codes' levels."""
        self.decks += 1
        name = f"die{self.decks:02d}.sp"
        os_code, fc_code = self.codes
        levels = logic_levels(os_code, fc_code, self.vdd)
        self.logic = {}
        lines = [f"tester die at {self.temp} C, {self.vdd} V", f".include {self.header}",
                 f".include {self.netlist}", filter_bench(self.in_volts, os_code, fc_code, self.temp).strip(),
                 f".temp {self.temp}", f".param vdd={self.vdd}", f".options {READ_OPTIONS}"]
        if self.extra:
            lines.append(self.extra)
        lines.append("vctl ctl 0 dc 1")
        for net, volts in state.items():
            if "." not in net:
                continue
            if net in levels:
                bit = f"bit{len(self.logic)}"
                self.logic[net] = bit
                lines.append(f"v{bit} {bit} 0 dc {levels[net] / self.vdd:g}")
                lines.append(f"bclamp_{bit} {net} 0 i=v(ctl)*{CLAMP_SIEMENS:g}*(v({net})-v({bit})*v(vdd))")
            elif LOGIC_NAME.search(net.rpartition(".")[2]):
                raise sim.SimulationError(f"no logic level is known for {net}")
            else:
                lines.append(f".nodeset v({net})={volts:.6g}")
        missing = set(levels) - set(self.logic)
        if missing:
            raise sim.SimulationError(f"logic nets missing from the saved state: {sorted(missing)}")
        (self.folder / name).write_text("\n".join(lines) + "\n.end\n")
        self.source(name)
        self.loaded = self.codes

    def source(self, name):
        """Replace the session's circuit; the same seed draws the same mismatch again."""
        self.session.send((["remcirc"] if self.circuit else []) + [f"source {name}"])
        self.circuit = name

    def apply_codes(self):
        """Carry the loaded circuit to the present codes: code pins and logic clamps, no reload."""
        if self.loaded == self.codes:
            return
        os_code, fc_code = self.codes
        commands = [f"alter vos{bit} dc={self.vdd * (os_code >> bit & 1):g}"
                    for bit in range(trim.OS_BITS)]
        commands += [f"alter vfc{bit} dc={self.vdd * (fc_code >> bit & 1):g}"
                     for bit in range(trim.FC_BITS)]
        levels = logic_levels(os_code, fc_code, 1.0)
        commands += [f"alter v{bit} dc={levels[net]:g}" for net, bit in self.logic.items()]
        self.session.send(commands)
        self.loaded = self.codes

    def check_logic(self):
        """Every inverter output must sit at its code's level, or the solution is another state."""
        levels = logic_levels(*self.codes, self.vdd)
        names = {f"l{k}": net for k, net in enumerate(self.logic)}
        commands = []
        for key, net in names.items():
            commands += [f"let {key} = v({net})[length(v({net})) - 1]", f'echo "{key} = $&{key}"']
        values = self.session.values(list(names), commands)
        for key, net in names.items():
            if abs(values[key] - levels[net]) > LOGIC_MARGIN * self.vdd:
                raise sim.SimulationError(f"{net} at {values[key]:.3f} V, expected {levels[net]:.2f} V "
                                          f"at os={self.codes[0]} fc={self.codes[1]}")

    def move_to(self, temp=None, vdd=None, in_volts=None):
        """New supply, temperature or input, reached by DC sweeps from the present solution."""
        self.apply_codes()
        target = {"vdd": self.vdd if vdd is None else vdd,
                  "temp": self.temp if temp is None else temp,
                  "in": self.in_volts if in_volts is None else in_volts}
        try:
            self.sweep_supply_and_temp(target["vdd"], target["temp"])
            self.sweep_input(target["in"])
        except sim.SimulationError as error:
            print(f"tester: no path from the previous conditions ({error}); powering up again",
                  flush=True)
            self.temp, self.vdd, self.in_volts = target["temp"], target["vdd"], target["in"]
            self.power_up()

    def sweep_supply_and_temp(self, vdd, temp):
        """Walk supply and temperature together in steps of at most 20 mV and 5 K."""
        rise, warming = vdd - self.vdd, temp - self.temp
        if abs(rise) < 1e-9 and abs(warming) < 1e-9:
            return
        # a step that divides the span exactly is not split by rounding
        count = max(1, math.ceil(abs(rise) / 0.02 - 1e-9), math.ceil(abs(warming) / 5.0 - 1e-9))
        if abs(warming) < 1e-9:
            commands = [f"dc vvdd {self.vdd:.6g} {vdd:.6g} {rise / count:.9g}"]
        else:
            commands = [f"alter vslope dc={rise / warming:.9g}",
                        f"dc temp {self.temp:.6g} {temp:.6g} {warming / count:.9g}"]
        state = self.walk(commands)
        self.vdd, self.temp = vdd, temp
        self.load(state)
        self.operating_point()

    def sweep_input(self, value):
        """Walk the input source in steps of at most 50 mV."""
        if abs(value - self.in_volts) < 1e-9:
            return
        count = max(1, math.ceil(abs(value - self.in_volts) / 0.05 - 1e-9))
        state = self.walk([f"dc vsrc {self.in_volts:.6g} {value:.6g} "
                           f"{(value - self.in_volts) / count:.9g}"])
        self.in_volts = value
        self.load(state)
        self.operating_point()

    def walk(self, commands):
        """The state at the end of a DC sweep; each point starts from the one before it,
        which a fresh operating point cannot do."""
        self.session.send(commands + ["wrnodev present.ic", "destroy all"])
        return read_state((self.folder / "present.ic").read_text())

    def set_codes(self, os_code, fc_code):
        if not (0 <= os_code <= trim.OS_MAX and 0 <= fc_code <= trim.FC_MAX):
            raise trim.TrimError(f"codes out of range: os={os_code} fc={fc_code}")
        self.codes = (os_code, fc_code)

    def offset(self):
        return self.operating_point()["offset_v"]

    def operating_point(self):
        # The same codes on the same circuit give the same answer, so read it once
        here = (self.codes, self.temp, self.vdd, self.in_volts, self.decks)
        if self.last and self.last[0] == here:
            return self.last[1]
        try:
            self.apply_codes()
            values = self.read_point()
        except sim.SimulationError as error:
            # A new code far from the loaded state can defeat every operating-point method,
            # so ramp the die up again at the present codes and conditions
            print(f"tester: no operating point at os={self.codes[0]} fc={self.codes[1]} ({error}); "
                  "powering up again", flush=True)
            self.power_up()
            values = self.read_point()
        self.check_logic()
        # A zero-current bias would still give an answer, so reject it
        if -values["supply_a"] < 1e-6:
            raise trim.TrimError(f"bias did not start: supply {-values['supply_a']:.3g} A")
        self.last = ((self.codes, self.temp, self.vdd, self.in_volts, self.decks), values)
        return values

    def read_point(self):
        """A DC sweep of ctl from 1 to 0: the clamps start Newton, the last point is the die alone."""
        # echo keeps six digits, so take the difference inside ngspice
        return self.session.values(
            ["in_v", "out_v", "offset_v", "supply_a"],
            ["destroy all", "dc vctl 1 0 -1", "let in_v = v(in)[1]", "let out_v = v(out)[1]",
             "let offset_v = out_v - in_v", "let supply_a = i(vvdd)[1]", 'echo "in_v = $&in_v"',
             'echo "out_v = $&out_v"', 'echo "offset_v = $&offset_v"', 'echo "supply_a = $&supply_a"'])

    def gain_db(self, frequency):
        return self.response([frequency])[0]

    def response(self, frequencies):
        """Gain in dB against the reference tone, one entry per frequency.

        The .ac's own operating point is solved with the logic clamps at ctl = 1, where each
        carries no more than the inverter's own error; they load nets that are held by
        inverters anyway.
        """
        self.operating_point()
        points = [trim.REFERENCE_HZ] + list(frequencies)
        commands = []
        if len(points) == 2:
            # One operating point serves both tones. ngspice's lin sweep of two points gives
            # one, so take the ends of three.
            commands += [f"ac lin 3 {points[0]} {points[1]}", "let gains = db(v(out))",
                         "let gain0 = gains[0]", "let gain1 = gains[2]", "let tone = real(frequency[2])",
                         'echo "gain0 = $&gain0"', 'echo "gain1 = $&gain1"', 'echo "tone = $&tone"']
        else:
            for k, frequency in enumerate(points):
                commands += [f"ac lin 1 {frequency} {frequency}", f"let gain{k} = db(v(out))",
                             f'echo "gain{k} = $&gain{k}"']
        names = [f"gain{k}" for k in range(len(points))] + (["tone"] if len(points) == 2 else [])
        values = self.session.values(names, commands)
        if len(points) == 2 and not math.isclose(values["tone"], points[1], rel_tol=1e-6):
            raise trim.TrimError(f"tone reading at {values['tone']} Hz, not {points[1]} Hz")
        gains = []
        for k, point in enumerate(points):
            if not math.isfinite(values[f"gain{k}"]):
                raise trim.TrimError(f"no gain reading at {point} Hz")
            gains.append(values[f"gain{k}"])
        return [g - gains[0] for g in gains[1:]]

    def sweep(self, start=10.0, stop=10e6, per_decade=40):
        """A whole .ac sweep of v(out) as (frequency, dB)."""
        self.operating_point()
        self.decks += 1
        name = f"sweep{self.decks:02d}.dat"
        self.session.send([f"ac dec {per_decade} {start} {stop}", f"wrdata {name} vdb(out)"])
        data = np.loadtxt(self.folder / name)
        if data.ndim != 2 or data.shape[1] < 2:
            raise trim.TrimError(f"{name}: no sweep")
        return data[:, 0], data[:, 1]


def powerup_deck(header, netlist, in_volts, temp=None, vdd=None, codes=None):
    """The power-up transient on a die, at the header's conditions and mid codes unless given."""
    title, _, body = (sim.ROOT / "tb" / "common" / "powerup.sp").read_text().partition("\n")
    overrides = f".param vin={in_volts}\n"
    if codes is not None:
        overrides += f".param os={codes[0]} fc={codes[1]}\n"
    if temp is not None:
        overrides += f".temp {temp}\n"
    if vdd is not None:
        overrides += f".param vdd={vdd}\n"
    return (f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            + body.replace(".end\n", "") + overrides + ".end\n")


def ready_state(path):
    """The saved end state of a power-up, which must have rdy high."""
    state = read_state(Path(path).read_text())
    if state.get("xdut.rdy", 0.0) < 0.5:
        raise sim.SimulationError(f"{path}: rdy is still low at the end of the power-up")
    return state


def power_up(header, netlist, folder, in_volts, temp=None, vdd=None):
    """Ramp the supply in a batch run and return the file of its final state, rdy checked high."""
    folder = Path(folder)
    sim.run(powerup_deck(header, netlist, in_volts, temp, vdd), folder, "powerup")
    ready_state(folder / "powerup.ic")
    return folder / "powerup.ic"


def from_environment(folder=None):
    """A tester on signoff's header and netlist, at 27 C and 1.2 V."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        raise trim.TrimError(f"{exc.args[0]} is not set") from exc
    folder = folder or Path(os.environ.get("SIGNOFF_DIR", ".")) / "tester"
    return NgspiceTester(header, netlist, folder)
