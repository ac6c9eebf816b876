"""ngspice back end of the production tester"""

import math
import os
from pathlib import Path

import numpy as np

from heila import sim, trim

IN_V = 0.6


def filter_bench(in_volts, os_code, fc_code):
    """The macro between a 10 kOhm source and the ADC's 2 pF, code pins from vdd or 0."""
    return (f"vsrc src 0 dc {in_volts} ac 1\n"
            "vvdd vdd 0 {vdd}\n"
            f".include {sim.ROOT / 'tb' / 'common' / 'macro.inc'}\n"
            f".param os={os_code} fc={fc_code}\n")


class NgspiceTester(trim.Tester):
    """Runs the whole filter for each reading, in one sample's mismatch draw."""

    def __init__(self, header, netlist, folder, temp=27.0, vdd=1.2, in_volts=IN_V):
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

    def deck(self, body, title):
        os_code, fc_code = self.codes
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n"
                + filter_bench(self.in_volts, os_code, fc_code)
                + f".temp {self.temp}\n.param vdd={self.vdd}\n"
                + body + ".end\n")

    def run(self, body, title):
        self.runs += 1
        name = f"reading{self.runs:03d}"
        return sim.run(self.deck(body, title), self.folder, name)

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
            body += f"ac lin 1 {frequency} {frequency}\nlet g{k} = vdb(out)\n"
        body += "echo \"done = 1\"\n"
        for k in range(len(points)):
            body += f"echo \"gain{k} = $&g{k}[0]\"\n"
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
        self.runs += 1
        name = f"sweep{self.runs:03d}"
        body = (f".control\nac dec {per_decade} {start} {stop}\n"
                f"wrdata {name}.dat vdb(out)\necho \"done = 1\"\n.endc\n")
        sim.run(self.deck(body, "tester sweep"), self.folder, name)
        data = np.loadtxt(self.folder / f"{name}.dat")
        if data.ndim != 2 or data.shape[1] < 2:
            raise trim.TrimError(f"{name}.dat: no sweep")
        return data[:, 0], data[:, 1]


def from_environment(folder=None):
    """A tester on signoff's header and netlist, at 27 C and 1.2 V."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        raise trim.TrimError(f"{exc.args[0]} is not set") from exc
    folder = folder or Path(os.environ.get("SIGNOFF_DIR", ".")) / "tester"
    return NgspiceTester(header, netlist, folder)
