"""ngspice back end of the production tester"""

import math
import os
import re
from pathlib import Path

import numpy as np

from heila import sim, trim

IN_V = 0.6
SETTLE_OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 trtol=1"
SETTLE_US = 40


def filter_bench(in_volts, os_code, fc_code):
    """The macro between a 10 kOhm source and the ADC's 2 pF, code pins from vdd or 0."""
    return (f"vsrc src 0 dc {in_volts} ac 1\n"
            "vvdd vdd 0 {vdd}\n"
            f".include {sim.ROOT / 'tb' / 'common' / 'macro.inc'}\n"
            f".param os={os_code} fc={fc_code}\n")


class NgspiceTester(trim.Tester):
    """Runs the whole filter for each reading, in one sample's mismatch draw."""

    def __init__(self, header, netlist, folder, temp=27.0, vdd=1.2, in_volts=IN_V, state=None):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.temp = temp
        self.vdd = vdd
        self.in_volts = in_volts
        self.codes = (trim.OS_MID, trim.FC_MID)
        self.runs = 0
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise trim.TrimError(f"missing {path}")
        if state:
            self.state, self.state_codes = Path(state), (trim.OS_MID, trim.FC_MID)
        else:
            print(f"tester: power-up at {self.temp} C, {self.vdd} V, in {self.in_volts} V", flush=True)
            self.state = power_up(self.header, self.netlist, self.folder, self.in_volts,
                                  self.temp, self.vdd)
            self.state_codes = (trim.OS_MID, trim.FC_MID)

    def deck(self, body, title, drive_codes=True):
        os_code, fc_code = self.codes
        bench = filter_bench(self.in_volts, os_code, fc_code)
        if not drive_codes:
            bench = bench.replace("macro.inc", "macro_core.inc")
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n"
                + bench
                + f".temp {self.temp}\n.param vdd={self.vdd}\n"
                + sim.state_lines(self.state.read_text())
                + body + ".end\n")

    def follow_codes(self):
        """Carry the saved state to new codes by ramping the code pins, then let it settle."""
        if self.codes == self.state_codes:
            return
        self.runs += 1
        name = f"move{self.runs:03d}"
        lines = ["vmove move 0 pwl(0 0 2u 1)"]
        pins = [("os", k, self.state_codes[0], self.codes[0]) for k in range(trim.OS_BITS)]
        pins += [("fc", k, self.state_codes[1], self.codes[1]) for k in range(trim.FC_BITS)]
        for kind, bit, old, new in pins:
            start_level, end_level = old >> bit & 1, new >> bit & 1
            # the bench's own source for this pin is replaced below
            lines.append(f"b{kind}{bit} {kind}{bit} 0 v = {self.vdd}*({start_level}"
                         f"+({end_level - start_level})*v(move))")
        body = ("\n".join(lines) + f"\n.options {SETTLE_OPTIONS}\n"
                f".control\ntran 0.2u {SETTLE_US}u 0 0.5u\nwrnodev {name}.ic\necho \"done = 1\"\n.endc\n")
        deck = self.deck(body, "tester code change by continuation", drive_codes=False)
        log = sim.run(deck, self.folder, name)
        if not sim.converged(log):
            raise sim.SimulationError(f"{name}: continuation to os={self.codes[0]} "
                                      f"fc={self.codes[1]} did not converge")
        self.state, self.state_codes = self.folder / f"{name}.ic", self.codes

    def run(self, body, title):
        self.follow_codes()
        self.runs += 1
        name = f"reading{self.runs:03d}"
        log = sim.run(self.deck(body, title), self.folder, name)
        if not sim.converged(log):
            raise sim.SimulationError(f"{name}: operating point did not converge from the settled state")
        return log

    def set_codes(self, os_code, fc_code):
        if not (0 <= os_code <= trim.OS_MAX and 0 <= fc_code <= trim.FC_MAX):
            raise trim.TrimError(f"codes out of range: os={os_code} fc={fc_code}")
        self.codes = (os_code, fc_code)

    def offset(self):
        values = self.operating_point()
        return values["out_v"] - values["in_v"]

    def operating_point(self):
        body = (".control\nop\n"
                "echo \"in_v = $&v(in)\"\necho \"out_v = $&v(out)\"\n"
                "echo \"supply_a = $&i(vvdd)\"\n.endc\n")
        values = sim.figures(self.run(body, "tester operating point"))
        for name in ("in_v", "out_v", "supply_a"):
            if name not in values:
                raise trim.TrimError(f"operating point gave no {name}")
        # A zero-current bias would still give an answer, so reject it
        if -values["supply_a"] < 1e-6:
            raise trim.TrimError(f"bias did not start: supply {-values['supply_a']:.3g} A")
        return values

    def gain_db(self, frequency):
        return self.response([frequency])[0]

    def response(self, frequencies):
        """Gain in dB against the reference tone, one entry per frequency."""
        points = [trim.REFERENCE_HZ] + list(frequencies)
        body = ".control\n"
        for k, frequency in enumerate(points):
            body += f"ac lin 1 {frequency} {frequency}\nlet g{k} = vdb(out)\necho \"gain{k} = $&g{k}\"\n"
        body += ".endc\n"
        values = sim.figures(self.run(body, "tester tone gain"))
        gains = []
        for k in range(len(points)):
            if f"gain{k}" not in values or not math.isfinite(values[f"gain{k}"]):
                raise trim.TrimError(f"no gain reading at {points[k]} Hz")
            gains.append(values[f"gain{k}"])
        return [g - gains[0] for g in gains[1:]]

    def sweep(self, start=10.0, stop=10e6, per_decade=40):
        """A whole .ac sweep of v(out) as (frequency, dB)."""
        self.follow_codes()
        self.runs += 1
        name = f"sweep{self.runs:03d}"
        body = (f".control\nac dec {per_decade} {start} {stop}\n"
                f"wrdata {name}.dat vdb(out)\necho \"done = 1\"\n.endc\n")
        log = sim.run(self.deck(body, "tester sweep"), self.folder, name)
        if not sim.converged(log):
            raise sim.SimulationError(f"{name}: operating point did not converge from the settled state")
        data = np.loadtxt(self.folder / f"{name}.dat")
        if data.ndim != 2 or data.shape[1] < 2:
            raise trim.TrimError(f"{name}.dat: no sweep")
        return data[:, 0], data[:, 1]


def power_up(header, netlist, folder, in_volts, temp=None, vdd=None):
    """Ramp the supply and return the file of its final state, with rdy checked high."""
    folder = Path(folder)
    title, _, body = (sim.ROOT / "tb" / "common" / "powerup.sp").read_text().partition("\n")
    body = body.replace(".end\n", "")
    overrides = f".param vin={in_volts}\n"
    if temp is not None:
        overrides += f".temp {temp}\n"
    if vdd is not None:
        overrides += f".param vdd={vdd}\n"
    deck = (f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            + body + overrides + ".end\n")
    sim.run(deck, folder, "powerup")
    state = folder / "powerup.ic"
    ready = re.search(r"^\.ic v\(xdut\.rdy\) = ([-+0-9.eE]+)", state.read_text(), re.M)
    if not ready or float(ready.group(1)) < 0.5:
        raise sim.SimulationError(f"{state}: rdy is still low at the end of the power-up")
    return state


def from_environment(folder=None):
    """A tester on signoff's header and netlist, at 27 C and 1.2 V."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        raise trim.TrimError(f"{exc.args[0]} is not set") from exc
    folder = folder or Path(os.environ.get("SIGNOFF_DIR", ".")) / "tester"
    return NgspiceTester(header, netlist, folder)
