"""Error and noise model of the HEILA filter"""

import argparse
import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from heila import blockruns, measure, sim, trim
from heila.session import Session
from heila.tester import NgspiceTester

TARGET_HZ = 10e3
CUTOFF_TOLERANCE = 0.03
OFFSET_LIMIT_V = 1.5e-3
RANGE_LIMIT = 0.75
DICE = 200
SEED = 1
TRIM_TEMP, TRIM_VDD = 27.0, 1.2
BOLTZMANN = 1.380649e-23
NOISE_BAND = (10.0, 10e3)
SHARES = ("gm1", "gm2", "gm3", "buf")

# Every figure the offset, trim and noise parts need, each a finite real number
FIGURES = ("gm1_us", "gm2_us", "gm3_us", "sigma_gm1_mv", "sigma_gm2_mv", "sigma_gm3_mv",
           "sigma_buf_mv", "vos_gm1_mv", "vos_gm2_mv", "vos_gm3_mv", "vos_buf_mv", "dac_unit_na")
POSITIVE = ("gm1_us", "gm2_us", "gm3_us")


class ModelError(ValueError):
    pass


def block_figures(raw):
    """The block figures as floats; a missing, garbled or impossible one fails by name."""
    figures = {}
    for name in FIGURES:
        if name not in raw:
            raise ModelError(f"block figure {name} is missing")
        value = raw[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"block figure {name} is unusable: {value!r}")
        figures[name] = float(value)
    for name in POSITIVE:
        if figures[name] <= 0:
            raise ModelError(f"block figure {name} must be positive, not {figures[name]}")
    for name in FIGURES:
        if name.startswith("sigma_") and figures[name] < 0:
            raise ModelError(f"block figure {name} must not be negative")
    if figures["dac_unit_na"] == 0:
        raise ModelError("block figure dac_unit_na is zero, so the DAC corrects nothing")
    return figures


# Biquad

@dataclass
class Biquad:
    """gm1 from in to n1, gm2 from n1 to nf, gm3 from nf to n1, nf fed back to gm1- and gm2-.

    Node equations, current into each node, v1 on n1 and vf on nf:
        s C1 v1 = gm1 (vi - vf) + gm3 (vf - v1) - g1 v1
        s C2 vf = gm2 (v1 - vf) - g2 vf
    so that
        H(s) = gm1 gm2 / (s^2 C1 C2 + s (C1 (gm2 + g2) + C2 (gm3 + g1)) + (gm3 + g1)(gm2 + g2) + gm2 (gm1 - gm3))
    times the prefilter's pole 1 / (1 + s R C) ahead of gm1. The buffer copies nf to out.
    """
    gm1: float
    gm2: float
    gm3: float
    c1: float
    c2: float
    g1: float = 0.0
    g2: float = 0.0
    r_pre: float = 0.0
    c_pre: float = 0.0

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        damping1, damping2 = self.gm3 + self.g1, self.gm2 + self.g2
        denominator = (s * s * self.c1 * self.c2 + s * (self.c1 * damping2 + self.c2 * damping1)
                       + damping1 * damping2 + self.gm2 * (self.gm1 - self.gm3))
        return self.gm1 * self.gm2 / denominator / (1 + s * self.r_pre * self.c_pre)

    @property
    def w0(self):
        damping1, damping2 = self.gm3 + self.g1, self.gm2 + self.g2
        return math.sqrt((damping1 * damping2 + self.gm2 * (self.gm1 - self.gm3)) / (self.c1 * self.c2))

    @property
    def q(self):
        return self.w0 / ((self.gm2 + self.g2) / self.c2 + (self.gm3 + self.g1) / self.c1)

    def f3db(self):
        return corner(self.response)


def corner(response, low=10.0, high=1e6, points=4001):
    """-3 dB frequency against the response at the lowest frequency."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    gain = 20 * np.log10(np.abs(response(frequency)))
    try:
        return measure.corner_frequency(frequency, gain)
    except measure.MeasureError as exc:
        raise ModelError(f"no -3 dB frequency between {low} and {high} Hz") from exc


# Offset

def raw_offset(vos1, vos2, vos3, vos_buf, gm1, gm3):
    """out - in at DC with each cell's input offset (inn - inp at zero output current).

    At DC gm2 carries no current, so v1 = vf - vos2, and gm1 and gm3 together carry none into
    n1: gm1 (vi - vf + vos1) + gm3 (vf - v1 + vos3) = 0, so vf = vi + vos1 + (gm3/gm1)(vos2 + vos3).
    """
    return vos1 + gm3 / gm1 * (vos2 + vos3) + vos_buf


def offset_weights(figures):
    weight = figures["gm3_us"] / figures["gm1_us"]
    return {"gm1": 1.0, "gm2": weight, "gm3": weight, "buf": 1.0}


def raw_sigma(figures):
    weights = offset_weights(figures)
    return math.sqrt(sum((weights[k] * figures[f"sigma_{k}_mv"] * 1e-3) ** 2 for k in SHARES))


def systematic_offset(figures):
    return raw_offset(*(figures[f"vos_{k}_mv"] * 1e-3 for k in SHARES),
                      figures["gm1_us"], figures["gm3_us"])


def dac_step(figures):
    """Offset change per code: a code moves two units from one fold node to the other."""
    return 2 * abs(figures["dac_unit_na"]) * 1e-9 / (figures["gm1_us"] * 1e-6)


def share_sigma(rows):
    """One block's offset sigma from each device's offset per volt of threshold.

    A current-factor error x is a threshold error x ID/gm of the same device.
    """
    total = 0.0
    for row in rows:
        root_area = math.sqrt(row["area"])
        threshold = row["sensitivity"] * blockruns.AVT[row["kind"]] / root_area
        factor = row["sensitivity"] * row["ratio"] * blockruns.AU[row["kind"]] / root_area
        total += threshold ** 2 + factor ** 2
    return math.sqrt(total)


# Cutoff code

def code_resistance(fc_code, segments, fixed):
    """Bias resistor string at a code: each set bit shorts its segment."""
    if not 0 <= fc_code <= trim.FC_MAX:
        raise ModelError(f"cutoff code {fc_code} out of range")
    return fixed + sum(length for bit, length in enumerate(segments) if not fc_code >> bit & 1)


def code_factor(fc_code, segments, fixed):
    """gm at a code against mid code: the bias core in weak inversion gives I = U_T ln(K) / R."""
    return code_resistance(trim.FC_MID, segments, fixed) / code_resistance(fc_code, segments, fixed)


# Whole network

class Network:
    """Node admittances of inw, n1 and nf from the cells' own responses and the node capacitances.

    Each gm cell draws a current into its inp, inn and out pins for every volt on each of its
    pins and gates, and the buffer into its input well for every volt on it and on its gate,
    each response from the cell alone. The gate nets follow the nodes through the gate-bulk
    capacitance and the replicas, as the whole filter's gate transfer gives. What the cells do
    not explain is taken as capacitance only, so every conductance in the model comes from the
    cells and the prefilter.
    """

    def __init__(self, frequency, cells, gates, capacitance, prefilter, segments, fixed):
        # the follower's input well is a cell on nf like the others
        if any(key not in cells for key in BUFFER_KEYS):
            raise ModelError("the buffer's input responses are missing")
        self.frequency = np.asarray(frequency, dtype=float)
        if self.frequency.ndim != 1 or len(self.frequency) < 2 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("node data needs two or more rising frequencies")
        count = len(self.frequency)
        for (cell, pin), values in cells.items():
            if cell == "buf":
                continue
            if np.shape(values) != (count, len(blockruns.SIGNAL_PINS)) or not np.all(np.isfinite(values)):
                raise ModelError(f"response of {cell} at {pin} is missing or garbled")
        for key in BUFFER_KEYS:
            if np.shape(cells[key]) != (count,) or not np.all(np.isfinite(cells[key])):
                raise ModelError(f"response {key} is missing or garbled")
        missing = [(c, p) for c in blockruns.CELLS for p in blockruns.PINS if (c, p) not in cells]
        if missing:
            raise ModelError(f"cell responses missing: {missing}")
        if np.shape(gates) != (count, len(blockruns.GATES), 3) or not np.all(np.isfinite(gates)):
            raise ModelError("gate transfer is missing or garbled")
        if np.shape(capacitance) != (count, 3, 3) or not np.all(np.isfinite(capacitance)):
            raise ModelError("node capacitances are missing or garbled")
        if not (math.isfinite(prefilter) and prefilter > 0):
            raise ModelError(f"prefilter conductance unusable: {prefilter!r}")
        self.cells, self.gates = cells, np.asarray(gates)
        self.capacitance, self.prefilter = np.asarray(capacitance), prefilter
        self.segments, self.fixed = segments, fixed

    @classmethod
    def from_filter(cls, frequency, cells, gates, admittance, segments, fixed):
        """Capacitances from the imaginary part of what the filter's admittance holds beyond the cells."""
        omega = 2 * np.pi * np.asarray(frequency)[:, None, None]
        active = np.stack([active_admittance(cells, gates, k, 1.0) for k in range(len(frequency))])
        passive = np.asarray(admittance) - active
        prefilter = float(passive[0, 0, 0].real)
        network = cls(frequency, cells, gates, passive.imag / omega, prefilter, segments, fixed)
        network.unmodelled = passive.real.copy()
        network.unmodelled[:, 0, 0] -= prefilter
        return network

    def matrix(self, frequency, fc_code=trim.FC_MID):
        """Node admittance matrix at one frequency, interpolated on a log axis."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency} Hz lies outside the node data")
        position = np.interp(math.log(frequency), np.log(self.frequency), np.arange(len(self.frequency)))
        low = min(int(position), len(self.frequency) - 2)
        weight = position - low

        def at(values):
            return (1 - weight) * values[low] + weight * values[low + 1]

        cells = {key: at(values)[None] for key, values in self.cells.items()}
        gates = at(self.gates)[None]
        factor = code_factor(fc_code, self.segments, self.fixed)
        matrix = active_admittance(cells, gates, 0, factor)
        matrix = matrix + 2j * np.pi * frequency * at(self.capacitance)
        matrix[0, 0] += self.prefilter
        return matrix

    def response(self, frequency, fc_code=trim.FC_MID):
        """out against the source: nf, which the buffer copies, for a source behind the prefilter."""
        values = []
        for f in np.atleast_1d(frequency):
            drive = np.array([self.prefilter, 0, 0], dtype=complex)
            values.append(np.linalg.solve(self.matrix(f, fc_code), drive)[2])
        return np.array(values)

    def f3db(self, fc_code=trim.FC_MID):
        """-3 dB frequency against the lowest frequency, searched from a decade below 10 kHz."""
        frequency = np.concatenate([self.frequency[:1], np.logspace(3, math.log10(self.frequency[-1]), 201)])
        gain = 20 * np.log10(np.abs(self.response(frequency, fc_code)))
        try:
            return measure.corner_frequency(frequency, gain)
        except measure.MeasureError as exc:
            raise ModelError("no -3 dB frequency in the node data") from exc

    def natural(self, fc_code=trim.FC_MID, top=20e3):
        """w0 and Q of the integrators alone, nf against inw, fitted to their magnitude.

        A second-order low-pass has 1/|H|^2 = 1 + a f^2 + b f^4 with b = 1/f0^4 and
        a = (1/Q^2 - 2)/f0^2, which is linear in a and b up to the top frequency.
        """
        frequency = np.logspace(math.log10(self.frequency[0]), math.log10(min(top, self.frequency[-1])), 200)
        ratio = []
        for f in frequency:
            drive = np.array([self.prefilter, 0, 0], dtype=complex)
            nodes = np.linalg.solve(self.matrix(f, fc_code), drive)
            ratio.append(nodes[2] / nodes[0])
        inverse = np.abs(ratio[0]) ** 2 / np.abs(np.array(ratio)) ** 2 - 1
        (a, b), *_ = np.linalg.lstsq(np.column_stack([frequency ** 2, frequency ** 4]), inverse, rcond=None)
        if b <= 0 or a * b ** -0.5 + 2 <= 0:
            raise ModelError("the integrators' response is not a second-order low-pass")
        f0 = b ** -0.25
        return 2 * math.pi * f0, 1 / math.sqrt(a * f0 ** 2 + 2)

    def gain_db(self, frequency, fc_code):
        return float(20 * np.log10(abs(self.response(frequency, fc_code)[0])))

    def biquad(self, frequency=TARGET_HZ, fc_code=trim.FC_MID):
        """The ideal biquad with this network's conductances and capacitances at one frequency."""
        matrix = self.matrix(frequency, fc_code)
        omega = 2 * np.pi * frequency
        gm1, gm2 = -matrix[1, 0].real, -matrix[2, 1].real
        gm3 = gm1 - matrix[1, 2].real
        return Biquad(gm1=gm1, gm2=gm2, gm3=gm3, c1=matrix[1, 1].imag / omega, c2=matrix[2, 2].imag / omega,
                      g1=matrix[1, 1].real - gm3, g2=matrix[2, 2].real - gm2,
                      r_pre=1 / self.prefilter, c_pre=matrix[0, 0].imag / omega)


NODE_INDEX = {node: k for k, node in enumerate(blockruns.NODES)}
BUFFER_KEYS = (("buf", "inp"), ("buf", "gp"))
GATE_INDEX = {gate: k for k, gate in enumerate(blockruns.GATES)}


def active_admittance(cells, gates, index, factor):
    """Admittance that the cells add: current into each cell pin per volt on each node.

    A gate pin follows the nodes through the gate transfer. A cutoff code scales every
    response of the cells with the bias current by factor, their capacitive parts as well,
    which follows the transistors' cutoff over the codes more closely than scaling the
    conductances alone (3.3 % against 3.9 % low at code 15 at tt).
    """

    def scaled(response):
        return factor * response

    matrix = np.zeros((3, 3), dtype=complex)
    for cell, pins in blockruns.CELLS.items():
        rows = [NODE_INDEX[pins[pin]] for pin in blockruns.SIGNAL_PINS]
        for driven in blockruns.PINS:
            into = scaled(cells[(cell, driven)][index])
            if driven in blockruns.SIGNAL_PINS:
                column = np.zeros(3, dtype=complex)
                column[NODE_INDEX[pins[driven]]] = 1
            else:
                column = gates[index, GATE_INDEX[pins[driven]]]
            for row, current in zip(rows, into):
                matrix[row] += current * column
    nf = NODE_INDEX[blockruns.BUFFER["inp"]]
    matrix[nf, nf] += scaled(cells[("buf", "inp")][index])
    matrix[nf] += scaled(cells[("buf", "gp")][index]) * gates[index, GATE_INDEX[blockruns.BUFFER["gp"]]]
    return matrix


# Noise

def input_noise(network, frequency, density, temperature):
    """Input-referred noise from NOISE_BAND, in V rms.

    Each cell's input noise drives its output as its own signal does, the prefilter resistor
    is a current 4kT/R into inw, and the buffer's noise adds at out. Each is referred to the
    input through the network's transfer at that frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= NOISE_BAND[0] * (1 - 1e-9)) & (frequency <= NOISE_BAND[1] * (1 + 1e-9))
    if band.sum() < 2:
        raise ModelError("noise densities do not cover the band")
    for key in SHARES:
        if key not in density or np.shape(density[key]) != frequency.shape \
                or not np.all(np.isfinite(density[key])) or np.any(np.asarray(density[key]) < 0):
            raise ModelError(f"noise density of {key} is missing or garbled")
    kt = BOLTZMANN * (temperature + 273.15)
    spectrum = []
    for k, f in enumerate(frequency):
        impedance = np.linalg.inv(network.matrix(f))
        signal = impedance[2, 0] * network.prefilter
        total = 4 * kt * network.prefilter * abs(impedance[2, 0]) ** 2
        for cell, pins in blockruns.CELLS.items():
            out = NODE_INDEX[pins["out"]]
            gain = -interpolate(network, f, network.cells[(cell, "inp")][:, 2])
            total += (density[cell][k] * abs(impedance[2, out] * gain)) ** 2
        total += density["buf"][k] ** 2 * abs(signal) ** 2
        spectrum.append(total / abs(signal) ** 2)
    spectrum = np.array(spectrum)
    return math.sqrt(np.trapezoid(spectrum[band], frequency[band]))


def interpolate(network, frequency, values):
    return complex(np.interp(math.log(frequency), np.log(network.frequency), np.real(values))
                   + 1j * np.interp(math.log(frequency), np.log(network.frequency), np.imag(values)))


# Trim of a modelled die

class ModelTester(trim.Tester):
    """A die whose offset and tone gain come from the model; in is held at 0.6 V."""

    def __init__(self, network, raw_v, step_v):
        self.network, self.raw_v, self.step_v = network, raw_v, step_v
        self.codes = (trim.OS_MID, trim.FC_MID)
        self.cache = {}

    def set_codes(self, os_code, fc_code):
        if not (0 <= os_code <= trim.OS_MAX and 0 <= fc_code <= trim.FC_MAX):
            raise trim.TrimError(f"codes out of range: os={os_code} fc={fc_code}")
        self.codes = (os_code, fc_code)

    def offset(self):
        return self.raw_v + (self.codes[0] - trim.OS_MID) * self.step_v

    def gain_db(self, frequency):
        fc_code = self.codes[1]
        for tone in (frequency, trim.REFERENCE_HZ):
            if (tone, fc_code) not in self.cache:
                self.cache[(tone, fc_code)] = self.network.gain_db(tone, fc_code)
        return self.cache[(frequency, fc_code)] - self.cache[(trim.REFERENCE_HZ, fc_code)]


@dataclass
class Die:
    number: int
    shares_v: dict
    raw_v: float
    os_code: int
    fc_code: int
    trimmed_v: float
    cutoff_error: float
    range_fraction: float
    failure: str = ""


def predict(trim_figures, row_figures, trim_network, count=DICE, seed=SEED):
    """Draw each die's block offsets, trim it as production does, and judge it.

    A die keeps one draw per block, scaled by that block's sigma at each condition, because
    the raw offset is threshold-dominated. The trim runs at the trim conditions, the offset
    is judged at the row's, the cutoff at the trim conditions.
    """
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal((count, len(SHARES)))
    step_trim, step_row = dac_step(trim_figures), dac_step(row_figures)
    half_range = step_trim * trim.OS_MAX / 2
    cutoffs = {}
    dice = []
    for number, draw in enumerate(draws):
        def offsets(figures):
            return {k: z * figures[f"sigma_{k}_mv"] * 1e-3 for k, z in zip(SHARES, draw)}

        def total(figures, shares):
            weights = offset_weights(figures)
            return systematic_offset(figures) + sum(weights[k] * shares[k] for k in SHARES)

        shares_trim = offsets(trim_figures)
        raw_trim = total(trim_figures, shares_trim)
        tester = ModelTester(trim_network, raw_trim, step_trim)
        failure = ""
        try:
            result = trim.trim(tester)
            os_code, fc_code = result.os_code, result.fc_code
        except trim.TrimError as error:
            failure = str(error)
            os_code = error.os_code if error.os_code is not None else trim.OS_MID
            fc_code = error.fc_code if error.fc_code is not None else trim.FC_MID
        shares_row = offsets(row_figures)
        trimmed = total(row_figures, shares_row) + (os_code - trim.OS_MID) * step_row
        if fc_code not in cutoffs:
            cutoffs[fc_code] = trim_network.f3db(fc_code) / TARGET_HZ - 1
        weights = offset_weights(row_figures)
        dice.append(Die(number, {k: weights[k] * shares_row[k] for k in SHARES}, raw_trim, os_code,
                        fc_code, trimmed, cutoffs[fc_code], raw_trim / half_range, failure))
    return dice


def judge(dice, typical):
    """Yield of each row the model can judge, and every miss with its cause: the largest
    offset share, or the cutoff code.

    A die whose trim fails keeps the codes the trim reached, and is judged there as well.
    """
    rows = {"trim_found": lambda d: 1.0 if d.failure else 0.0,
            "offset_trimmed": lambda d: abs(d.trimmed_v) - OFFSET_LIMIT_V,
            "offset_trim_range": lambda d: abs(d.range_fraction) - RANGE_LIMIT}
    if typical:
        rows["cutoff_typical"] = lambda d: abs(d.cutoff_error) - CUTOFF_TOLERANCE
    yields, misses = {}, []
    for row, excess in rows.items():
        passed = 0
        for die in dice:
            over = excess(die)
            if over <= 0:
                passed += 1
                continue
            if row == "cutoff_typical" or row == "trim_found" and "cutoff" in die.failure:
                cause = f"cutoff code {die.fc_code}"
            else:
                cause = max(die.shares_v, key=lambda k: abs(die.shares_v[k]))
            misses.append((die.number, row, over, cause, die.failure))
        yields[row] = 100 * passed / len(dice)
    return yields, misses


# Bench

def bench_conditions():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as exc:
        raise sim.SimulationError(f"{exc.args[0]} is not set") from exc
    except ValueError as exc:
        raise sim.SimulationError(f"unreadable condition: {exc}") from exc


def probe_figures(header, netlist, state, nets, temp, vdd, folder, shares):
    """Block figures of the cells at one condition, from the probes alone."""
    figures, results = {}, {}

    def probe_session(kind, what):
        """A session with the probe deck of one kind of block loaded."""
        session = Session(folder / kind)
        try:
            (folder / kind / "probe.sp").write_text(
                blockruns.probe_deck(header, netlist, state, nets, temp, vdd, kind))
            progress(f"{what} at {temp} C, {vdd} V")
            session.send(["source probe.sp"])
        except BaseException:
            session.close()
            raise
        return session

    with probe_session("gm", "gm probes") as session:
        frequency, cells = blockruns.probe_admittances(session, folder / "gm")
        gm = {cell: -cells[(cell, "inp")][0, 2].real for cell in blockruns.CELLS}
        point = blockruns.probe_point(session, state, gm, "gm")
        unit, step = blockruns.dac_unit(session, state, gm)
        results.update(frequency=frequency, cells=cells, step_probe=step, well_current=point["iwell_gm1"])
        if shares:
            results["noise_frequency"], results["density"] = blockruns.probe_noise(session, folder / "gm", "gm")
            results["shares"] = blockruns.offset_shares(session, netlist, state, gm, "gm")
    with probe_session("buf", "buffer probe") as session:
        buffer_frequency, buffer = blockruns.buffer_admittance(session, folder / "buf")
        if not np.allclose(buffer_frequency, frequency):
            raise sim.SimulationError("buffer and gm probe sweeps differ in frequency")
        cells.update({("buf", pin): values for pin, values in buffer.items()})
        point.update(blockruns.probe_point(session, state, gm, "buf"))
        if shares:
            _, density = blockruns.probe_noise(session, folder / "buf", "buf")
            results["density"].update(density)
            results["shares"].update(blockruns.offset_shares(session, netlist, state, gm, "buf"))
    for cell in blockruns.CELLS:
        figures[f"{cell}_us"] = gm[cell] * 1e6
    for key in SHARES:
        figures[f"vos_{key}_mv"] = point[f"vos_{key}"] * 1e3
        figures[f"sigma_{key}_mv"] = share_sigma(results["shares"][key]) * 1e3 if shares else math.nan
    figures["dac_unit_na"] = unit * 1e9
    return figures, results


def bench(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise sim.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise sim.SimulationError(f"missing {path}")
    vdd, temp = bench_conditions()
    started = time.process_time()
    segments, fixed = blockruns.cutoff_string(netlist)
    same = math.isclose(vdd, TRIM_VDD) and math.isclose(temp, TRIM_TEMP)

    # whole filter at the trim conditions, then at the row's
    tester = NgspiceTester(header, netlist, folder / "filter", extra=blockruns.INJECTION)
    try:
        trim_state, trim_nets = blockruns.filter_state(tester)
        trim_admittance = blockruns.filter_admittance(tester, folder / "filter")
        progress("filter read at the trim conditions")
        if same:
            row_state, row_nets, row_admittance = trim_state, trim_nets, trim_admittance
        else:
            tester.move_to(temp=temp, vdd=vdd)
            progress(f"filter moved to {temp} C, {vdd} V")
            row_state, row_nets = blockruns.filter_state(tester)
            row_admittance = blockruns.filter_admittance(tester, folder / "filter")
        transistor_f3db = blockruns.filter_response(tester)
        transistor_noise = blockruns.filter_noise(tester)
        transistor_offset = tester.offset()
    finally:
        tester.close()
    progress("filter read at the row's conditions")

    # cells alone at the same bias
    row_figures, row_results = probe_figures(header, netlist, row_state, row_nets, temp, vdd,
                                             folder / "row", shares=True)
    if same:
        trim_figures, trim_results = row_figures, row_results
    else:
        trim_figures, trim_results = probe_figures(header, netlist, trim_state, trim_nets, TRIM_TEMP,
                                                   TRIM_VDD, folder / "trim", shares=False)
        for key in SHARES:
            trim_figures[f"sigma_{key}_mv"] = row_figures[f"sigma_{key}_mv"]
    row_figures, trim_figures = block_figures(row_figures), block_figures(trim_figures)

    def network(results, admittance):
        frequency, matrix, gates = admittance
        if not np.allclose(frequency, results["frequency"]):
            raise sim.SimulationError("probe and filter sweeps differ in frequency")
        return Network.from_filter(frequency, results["cells"], gates, matrix, segments, fixed)

    row_network = network(row_results, row_admittance)
    trim_network = row_network if same else network(trim_results, trim_admittance)
    report(row_network, row_figures, row_results, row_admittance, transistor_f3db,
           transistor_noise, transistor_offset, temp)

    dice = predict(trim_figures, row_figures, trim_network)
    report_dice(dice, trim_figures, same)
    write_dice(dice, folder / "dice.dat")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")


def progress(step):
    print(f"model: {step}, {time.process_time() + children_cpu():.1f} s of CPU so far", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(network, figures, results, admittance, transistor_f3db, transistor_noise,
           transistor_offset, temp):
    model_f3db = network.f3db()
    w0, q = network.natural()
    biquad = network.biquad()
    frequency, matrix, _ = admittance
    omega = 2 * np.pi * TARGET_HZ
    at = int(np.argmin(np.abs(np.log(frequency / TARGET_HZ))))
    print(f"f3db_model_khz = {model_f3db / 1e3:.4f}")
    print(f"f3db_transistor_khz = {transistor_f3db / 1e3:.4f}")
    print(f"cutoff_error_pct = {abs(model_f3db / transistor_f3db - 1) * 100:.3f}")
    codes = [network.f3db(code) if code != trim.FC_MID else model_f3db for code in range(trim.FC_MAX + 1)]
    print("model: -3 dB frequency per cutoff code, kHz: " + " ".join(f"{f / 1e3:.3f}" for f in codes))
    print(f"code_step_max_pct = {max(abs(b / a - 1) for a, b in zip(codes, codes[1:])) * 100:.3f}")
    print(f"w0_krad_s = {w0 / 1e3:.4f}")
    print(f"f0_khz = {w0 / 2 / math.pi / 1e3:.4f}")
    print(f"q = {q:.4f}")
    for cell in blockruns.CELLS:
        print(f"{cell}_us = {figures[cell + '_us']:.5f}")
    for cell in blockruns.CELLS:
        print(f"go_{cell}_ns = {results['cells'][(cell, 'out')][0, 2].real * 1e9:.5f}")
    print(f"c1_model_pf = {biquad.c1 * 1e12:.4f}")
    print(f"c2_model_pf = {biquad.c2 * 1e12:.4f}")
    print(f"c1_passive_pf = {network.capacitance[at, 1, 1] * 1e12:.4f}")
    print(f"c2_passive_pf = {network.capacitance[at, 2, 2] * 1e12:.4f}")
    print(f"c1_node_pf = {matrix[at, 1, 1].imag / omega * 1e12:.4f}")
    print(f"c2_node_pf = {matrix[at, 2, 2].imag / omega * 1e12:.4f}")
    print(f"c_prefilter_pf = {biquad.c_pre * 1e12:.4f}")
    print(f"r_prefilter_kohm = {biquad.r_pre / 1e3:.2f}")
    print(f"unmodelled_ns = {np.max(np.abs(network.unmodelled[at])) * 1e9:.4f}")

    # offset
    for key in SHARES:
        print(f"sigma_{key}_mv = {figures[f'sigma_{key}_mv']:.4f}")
    print(f"offset_weight = {offset_weights(figures)['gm2']:.4f}")
    print(f"raw_sigma_mv = {raw_sigma(figures) * 1e3:.4f}")
    print(f"systematic_model_mv = {systematic_offset(figures) * 1e3:.4f}")
    print(f"systematic_transistor_mv = {transistor_offset * 1e3:.4f}")
    # gm1's in well draws its junction current through the prefilter and the source
    print(f"prefilter_drop_mv = {-results['well_current'] / network.prefilter * 1e3:.4f}")
    print(f"dac_unit_na = {figures['dac_unit_na']:.5f}")
    print(f"step_model_mv = {dac_step(figures) * 1e3:.5f}")
    print(f"step_probe_mv = {results['step_probe'] * 1e3:.5f}")
    print(f"dac_half_range_mv = {dac_step(figures) * trim.OS_MAX / 2 * 1e3:.4f}")

    # noise
    noise = input_noise(network, results["noise_frequency"], results["density"], temp)
    print(f"noise_model_uv = {noise * 1e6:.3f}")
    print(f"noise_transistor_uv = {transistor_noise * 1e6:.3f}")
    print(f"noise_error_pct = {abs(noise / transistor_noise - 1) * 100:.2f}")


def report_dice(dice, trim_figures, typical):
    yields, misses = judge(dice, typical)
    print(f"dice = {len(dice)}")
    for row, value in yields.items():
        print(f"yield_{row}_pct = {value:.1f}")
    print(f"trimmed_offset_max_mv = {max(abs(d.trimmed_v) for d in dice) * 1e3:.4f}")
    print(f"trimmed_cutoff_max_pct = {max(abs(d.cutoff_error) for d in dice) * 100:.3f}")
    ranges = np.array([d.range_fraction for d in dice]) * 100
    print(f"range_3sigma_pct = {max(abs(ranges.mean() + 3 * ranges.std()), abs(ranges.mean() - 3 * ranges.std())):.2f}")
    print(f"trim_failures = {sum(1 for d in dice if d.failure)}")
    print(f"step_trim_mv = {dac_step(trim_figures) * 1e3:.5f}")
    for number, row, over, cause, failure in misses:
        if row == "trim_found":
            print(f"miss: die {number} trim_found, {failure}, cause {cause}")
            continue
        unit, scale = {"offset_trimmed": ("mV", 1e3), "offset_trim_range": ("% of the half range", 100),
                       "cutoff_typical": ("% of 10 kHz", 100)}[row]
        print(f"miss: die {number} {row} over by {over * scale:.3f} {unit}, cause {cause}")


def write_dice(dice, path):
    """Each die's codes and offsets, for the datasheet's plot."""
    rows = [(d.number, d.os_code, d.fc_code, d.raw_v * 1e3, d.trimmed_v * 1e3, d.cutoff_error * 100)
            for d in dice]
    np.savetxt(path, rows, fmt=["%d", "%d", "%d", "%.5f", "%.5f", "%.4f"],
               header="die os_code fc_code raw_mv trimmed_mv cutoff_error_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["bench"])
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches")) / "model"
    try:
        bench(folder)
    except (ModelError, sim.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
