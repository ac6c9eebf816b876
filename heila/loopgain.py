"""Loop gain of the cells' local feedback loops by double injection"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from heila import measure, sim

# One ngspice run injects a voltage and a current in turn at the break, in series with the
# driven gate and into it, which gives the true return ratio whatever the two sides'
# impedances (Middlebrook's double injection, Tian's form).


def return_ratio(driver_v, load_v, probe_i):
    """T from the voltage run (driver and load voltages) and the current run (probe current)."""
    driver_v, load_v = np.asarray(driver_v, complex), np.asarray(load_v, complex)
    probe_i = np.asarray(probe_i, complex)
    if driver_v.shape != load_v.shape or driver_v.shape != probe_i.shape or driver_v.ndim != 1:
        raise measure.MeasureError("return_ratio: runs of unequal length")
    if np.any(load_v == 0) or np.any(probe_i == 1):
        raise measure.MeasureError("return_ratio: a run gave no response at the break")
    voltage_ratio = -driver_v / load_v
    current_ratio = probe_i / (1 - probe_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, ratio):
    """Unity-gain frequency and phase margin of a return ratio positive at low frequency."""
    freq = np.asarray(freq, float)
    ratio = np.asarray(ratio, complex)
    if freq.ndim != 1 or freq.shape != ratio.shape or len(freq) < 2:
        raise measure.MeasureError("phase_margin: need equal 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(ratio))):
        raise measure.MeasureError("phase_margin: data holds nan or inf")
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("phase_margin: frequency must rise")
    if ratio[0].real <= 0:
        raise measure.MeasureError("phase_margin: the loop is not negative feedback at the first point")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise measure.MeasureError("phase_margin: loop gain below 1 at the first point")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise measure.MeasureError("phase_margin: loop gain never falls to 1 in the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # interpolate on log frequency and log magnitude
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossing, margin


# Loops of the cells

LOOPS = {
    "cascodea": ("heila_gm", "xcascodea", 2),
    "cascodeb": ("heila_gm", "xcascodeb", 2),
}


def break_cell(netlist, cell, device, terminal, name):
    """A copy of a cell with one device terminal brought out as two ports, driver and load."""
    match = re.search(rf"^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise sim.SimulationError(f"no subcircuit {cell} in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines = body.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise sim.SimulationError(f"{cell} holds {len(found)} devices named {device}")
    tokens = lines[found[0]].split()
    driver = tokens[terminal]
    tokens[terminal] = "loop_load"
    lines[found[0]] = " ".join(tokens)
    return (f".subckt {name} {' '.join(ports)} loop_driver loop_load\n" + "\n".join(lines) + "\n"
            + f"vshort_driver loop_driver {driver} 0\n.ends {name}\n")


def injection(driver, load, start=10, stop=1e9):
    """Probe sources at a break and the two AC runs; the voltage adds on the load side."""
    return f"""vprobe {load} {driver} dc 0 ac 0
iprobe 0 {load} dc 0 ac 0
.control
set wr_singlescale
op
alter @vprobe[acmag] = 1
ac dec 40 {start:g} {stop:g}
wrdata loop_voltage.dat real(v({driver})) imag(v({driver})) real(v({load})) imag(v({load}))
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 {start:g} {stop:g}
wrdata loop_current.dat real(i(vprobe)) imag(i(vprobe))
.endc
"""


def gm_deck(header, netlist, loop):
    """The gm cell at 0.6 V in and out, its output on the n1 node's capacitance, one loop broken."""
    cell, device, terminal = LOOPS[loop]
    broken = break_cell(netlist, cell, device, terminal, "heila_gm_broken")
    instance = "xcell " + " ".join(bench_net(port) for port in broken.split("\n")[0].split()[2:])
    return f"""gm cell loop gain, {loop}
.include {header}
.include {netlist_path()}
{broken}
.option method=gear reltol=1e-5

vsupply vdd 0 {{vdd}}
vcm cm 0 0.6

* replica gate bias and tail references, as in the gm block bench
vsw rsource cm 0.2
xreplica vgp vgp rsource cm sg13_lv_pmos w=10u l=10u ng=1
ireplica vgp 0 37.5n
cgate vgp vdd 2p
ibias ib 0 100n

* cell with its output on 14 pF, held at 0.6 V at DC through a large inductor, so that the
* servo on inn sees the held output's current as in the gm block bench, while AC sees no hold
{instance} heila_gm_broken
cload out 0 14p
vhold hold 0 0.6
lhold hold out 1e9
bservo inn cm v = 0.3*tanh(1e10*i(vhold)/0.3)

* break of the loop
{injection('driver', 'load')}.end
"""


GM_NETS = {"vdd": "vdd", "vss": "0", "inp": "cm", "inn": "inn", "out": "out", "ib": "ib",
           "trp": "trp", "trn": "trn", "loop_driver": "driver", "loop_load": "load"}


def bench_net(port):
    """The bench's net for a port of the gm cell; every gate port goes to the replica's gate."""
    if port.startswith("vgp"):
        return "vgp"
    if port not in GM_NETS:
        raise sim.SimulationError(f"the loop bench has no net for the gm cell's port {port}")
    return GM_NETS[port]


def netlist_path():
    return Path(os.environ["SIGNOFF_NETLIST"]).resolve()


def read_runs(folder):
    """The two injection runs as frequency, driver, load and probe current."""
    runs = []
    for name, columns in (("loop_voltage.dat", 5), ("loop_current.dat", 3)):
        path = Path(folder) / name
        if not path.is_file():
            raise measure.MeasureError(f"missing {path}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != columns or data.shape[0] < 2:
            raise measure.MeasureError(f"{path}: {data.shape[1]} columns, expected {columns}")
        runs.append(data)
    voltage, current = runs
    if voltage.shape[0] != current.shape[0] or np.any(voltage[:, 0] != current[:, 0]):
        raise measure.MeasureError("the two injection runs have different frequencies")
    return (voltage[:, 0], voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
            current[:, 1] + 1j * current[:, 2])


def loop_bench(folder, loop):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    deck = gm_deck(Path(header).resolve(), Path(netlist).read_text(), loop)
    sim.run(deck, folder, loop)
    freq, driver, load, probe = read_runs(folder)
    ratio = return_ratio(driver, load, probe)
    crossing, margin = phase_margin(freq, ratio)
    print(f"{loop}_dc_gain_db = {20 * math.log10(abs(ratio[0])):.2f}")
    print(f"{loop}_unity_hz = {crossing:.5g}")
    print(f"{loop}_pm_deg = {margin:.2f}")
    return margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=["gm"])
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loopgain"))
    try:
        margins = [loop_bench(folder / loop, loop) for loop in ("cascodea", "cascodeb")]
    except (measure.MeasureError, sim.SimulationError) as error:
        print(f"loopgain {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"cascode_pm_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
