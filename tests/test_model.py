"""Error and noise model known answers"""

import math

import numpy as np
import pytest

from heila import blockruns, model, sim, trim

GM = 0.63e-6
C = 10e-12
SEGMENTS = [10.93, 22.09, 44.45, 89.18]
FIXED = 289.72
FREQUENCY = np.logspace(1, 5, 81)


def butterworth(gm=GM, c1=C, c2=C, sign3=1.0):
    return model.Biquad(gm1=gm, gm2=gm, gm3=sign3 * (math.sqrt(2) - 1) * gm, c1=c1, c2=c2)


def network(gm=GM, c1=C, c2=C, sign3=1.0, prefilter=1 / 500e3, c_pre=1e-15):
    """Ideal transconductors on the filter's nodes, so the network must equal the biquad."""
    transconductance = {"gm1": gm, "gm2": gm, "gm3": sign3 * (math.sqrt(2) - 1) * gm}
    count = len(FREQUENCY)
    cells = {}
    for cell, value in transconductance.items():
        for pin in blockruns.PINS:
            into = np.zeros((count, 3), dtype=complex)
            # current into the out pin is minus what the cell gives the node
            if pin == "inp":
                into[:, 2] = -value
            elif pin == "inn":
                into[:, 2] = value
            cells[(cell, pin)] = into
    cells[("buf", "inp")] = np.zeros(count, dtype=complex)
    cells[("buf", "gp")] = np.zeros(count, dtype=complex)
    gates = np.zeros((count, len(blockruns.GATES), 3), dtype=complex)
    capacitance = np.zeros((count, 3, 3))
    capacitance[:, 0, 0], capacitance[:, 1, 1], capacitance[:, 2, 2] = c_pre, c1, c2
    return model.Network(FREQUENCY, cells, gates, capacitance, prefilter, SEGMENTS, FIXED)


def figures(**change):
    table = {"gm1_us": 0.966, "gm2_us": 0.966, "gm3_us": 0.587, "sigma_gm1_mv": 0.67,
             "sigma_gm2_mv": 0.67, "sigma_gm3_mv": 0.70, "sigma_buf_mv": 0.74, "vos_gm1_mv": 0.0,
             "vos_gm2_mv": 0.0, "vos_gm3_mv": 0.0, "vos_buf_mv": 0.0, "dac_unit_na": -0.1058}
    table.update(change)
    return table


# biquad

def test_butterworth_w0_and_q_exact():
    biquad = butterworth()
    print(f"w0 {biquad.w0:.6g} rad/s, Q {biquad.q:.6f}")
    assert biquad.w0 == pytest.approx(GM / C, rel=1e-12)
    assert biquad.q == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert biquad.f3db() == pytest.approx(GM / C / (2 * math.pi), rel=2e-3)


def test_cutoff_halves_when_both_capacitances_double():
    single, double = butterworth().f3db(), butterworth(c1=2 * C, c2=2 * C).f3db()
    print(f"f3db {single:.1f} Hz, doubled capacitance {double:.1f} Hz")
    assert double == pytest.approx(single / 2, rel=2e-3)
    assert not double == pytest.approx(single, rel=0.5)


def test_swapped_gm3_sign_changes_q():
    right, swapped = butterworth(), butterworth(sign3=-1.0)
    print(f"Q {right.q:.4f}, gm3 swapped {swapped.q:.4f}")
    assert swapped.q > 1.5 * right.q


def test_network_matches_biquad_and_catches_swapped_gm3():
    for sign in (1.0, -1.0):
        ideal = network(sign3=sign)
        biquad = butterworth(sign3=sign)
        biquad.r_pre, biquad.c_pre = 500e3, 1e-15
        points = [100.0, 3e3, 10e3, 30e3]
        print(f"gm3 sign {sign:+.0f}: network f3db {ideal.f3db():.1f} Hz, biquad {biquad.f3db():.1f} Hz")
        assert np.allclose(ideal.response(points), biquad.response(points), rtol=1e-9)
    assert network(sign3=-1.0).f3db() > 1.2 * network().f3db()


def test_network_biquad_reads_back_its_elements():
    readback = network().biquad(10e3)
    assert readback.gm1 == pytest.approx(GM)
    assert readback.gm3 == pytest.approx((math.sqrt(2) - 1) * GM)
    assert readback.c1 == pytest.approx(C) and readback.c2 == pytest.approx(C)
    assert readback.g1 == pytest.approx(0, abs=1e-18)


# offset

def solve_dc(vos1, vos2, vos3, gm1, gm2, gm3, vi=0.6):
    """The node equations at DC with each offset as inn - inp at zero current."""
    # unknowns v1, vf: gm2 (v1 - vf + vos2) = 0 and gm1 (vi - vf + vos1) + gm3 (vf - v1 + vos3) = 0
    matrix = np.array([[gm2, -gm2], [-gm3, gm3 - gm1]])
    right = np.array([-gm2 * vos2, -gm1 * (vi + vos1) - gm3 * vos3])
    v1, vf = np.linalg.solve(matrix, right)
    return vf - vi


@pytest.mark.parametrize("shares", [(1e-3, 2e-3, 0.5e-3, 0.2e-3), (2e-3, 1e-3, 0.2e-3, 0.5e-3)])
def test_offset_sum_with_unequal_shares(shares):
    vos1, vos2, vos3, vos_buf = shares
    expected = vos1 + 0.6 * (vos2 + vos3) + vos_buf
    got = model.raw_offset(vos1, vos2, vos3, vos_buf, gm1=1.0, gm3=0.6)
    print(f"shares {shares}: {got * 1e3:.4f} mV")
    assert got == pytest.approx(expected, rel=1e-12)
    assert solve_dc(vos1, vos2, vos3, 1.0, 0.9, 0.6) + vos_buf == pytest.approx(got, rel=1e-9)


def test_offset_orders_differ():
    first = model.raw_offset(1e-3, 2e-3, 0, 0, gm1=1.0, gm3=0.6)
    second = model.raw_offset(2e-3, 1e-3, 0, 0, gm1=1.0, gm3=0.6)
    assert first == pytest.approx(2.2e-3) and second == pytest.approx(2.6e-3)


def test_raw_sigma_weights_gm2_and_gm3():
    table = model.block_figures(figures(sigma_gm1_mv=0, sigma_gm2_mv=1.0, sigma_gm3_mv=0,
                                        sigma_buf_mv=0, gm3_us=0.483))
    assert model.raw_sigma(table) == pytest.approx(0.5e-3, rel=1e-12)


def test_dac_step_is_two_units_over_gm1():
    table = model.block_figures(figures(dac_unit_na=-0.1, gm1_us=1.0))
    assert model.dac_step(table) == pytest.approx(0.2e-3, rel=1e-12)


def test_share_sigma_known_answer():
    row = dict(kind="pmos", area=1e-12, sensitivity=1.0, ratio=0.0)
    assert model.share_sigma([row]) == pytest.approx(2.2e-3, rel=1e-12)
    assert model.share_sigma([row, dict(row, kind="nmos")]) == pytest.approx(math.hypot(2.2e-3, 3.9e-3))
    with_factor = dict(row, ratio=0.1)
    assert model.share_sigma([with_factor]) == pytest.approx(math.hypot(2.2e-3, 0.1 * 3.3e-3))


# block figures

@pytest.mark.parametrize("name", model.FIGURES)
def test_missing_block_figure_fails(name):
    table = figures()
    del table[name]
    with pytest.raises(model.ModelError, match=name):
        model.block_figures(table)


@pytest.mark.parametrize("value", ["0.67 mV", None, float("nan"), float("inf"), True])
def test_garbled_block_figure_fails(value):
    with pytest.raises(model.ModelError, match="sigma_buf_mv"):
        model.block_figures(figures(sigma_buf_mv=value))


@pytest.mark.parametrize("change", [{"gm1_us": -0.966}, {"gm3_us": 0.0}, {"dac_unit_na": 0.0},
                                    {"sigma_gm2_mv": -0.1}])
def test_impossible_block_figure_fails(change):
    with pytest.raises(model.ModelError):
        model.block_figures(figures(**change))


def test_garbled_network_data_fails():
    ideal = network()
    broken = dict(ideal.cells)
    broken[("gm2", "inn")] = broken[("gm2", "inn")][:-1]
    with pytest.raises(model.ModelError, match="gm2"):
        model.Network(FREQUENCY, broken, ideal.gates, ideal.capacitance, ideal.prefilter, SEGMENTS, FIXED)
    del broken[("gm2", "inn")]
    broken[("gm2", "inn")] = np.full((len(FREQUENCY), 3), np.nan)
    with pytest.raises(model.ModelError):
        model.Network(FREQUENCY, broken, ideal.gates, ideal.capacitance, ideal.prefilter, SEGMENTS, FIXED)
    with pytest.raises(model.ModelError):
        model.Network(FREQUENCY, ideal.cells, ideal.gates, ideal.capacitance, -1.0, SEGMENTS, FIXED)


# cutoff code

def test_code_factor_known_answer():
    full = FIXED + sum(SEGMENTS)
    assert model.code_factor(trim.FC_MID, SEGMENTS, FIXED) == 1.0
    assert model.code_factor(0, SEGMENTS, FIXED) == pytest.approx((full - SEGMENTS[3]) / full)
    assert model.code_factor(15, SEGMENTS, FIXED) == pytest.approx((full - SEGMENTS[3]) / FIXED)
    # bit 0 is the shortest segment, so code 1 moves the cutoff less than code 8 does
    assert model.code_factor(1, SEGMENTS, FIXED) < model.code_factor(2, SEGMENTS, FIXED)
    with pytest.raises(model.ModelError):
        model.code_factor(16, SEGMENTS, FIXED)


def test_cutoff_follows_code():
    ideal = network()
    steps = [ideal.f3db(code) for code in (7, 8, 9)]
    print("f3db at codes 7, 8, 9:", [f"{f:.1f}" for f in steps])
    assert steps[0] < steps[1] < steps[2]
    assert steps[2] / steps[1] == pytest.approx(model.code_factor(9, SEGMENTS, FIXED), rel=2e-3)


# noise

def test_noise_of_the_prefilter_alone():
    ideal = network()
    frequency = np.logspace(1, 4, 31)
    silent = {key: np.zeros_like(frequency) for key in model.SHARES}
    noise = model.input_noise(ideal, frequency, silent, 27.0)
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 * 500e3 * (10e3 - 10))
    print(f"prefilter noise {noise * 1e6:.3f} uV against {expected * 1e6:.3f} uV")
    assert noise == pytest.approx(expected, rel=1e-3)


def test_noise_of_gm1_is_flat_input_referred():
    ideal = network()
    frequency = np.logspace(1, 4, 31)
    density = {key: np.zeros_like(frequency) for key in model.SHARES}
    density["gm1"] = np.full_like(frequency, 1e-6)
    noise = model.input_noise(ideal, frequency, density, -273.15)
    assert noise == pytest.approx(1e-6 * math.sqrt(10e3 - 10), rel=1e-3)


def test_missing_noise_density_fails():
    frequency = np.logspace(1, 4, 31)
    density = {key: np.zeros_like(frequency) for key in ("gm1", "gm2", "gm3")}
    with pytest.raises(model.ModelError, match="buf"):
        model.input_noise(network(), frequency, density, 27.0)


# trim on the model

def tuned_network():
    """Butterworth at 10 kHz at mid code."""
    return network(gm=2 * math.pi * 10e3 * C)


@pytest.mark.parametrize("raw_steps, code", [(5.3, 27), (-2.2, 34), (0.4, 32), (-0.6, 33)])
def test_model_tester_trims_to_known_code(raw_steps, code):
    step = 0.219e-3
    tester = model.ModelTester(tuned_network(), raw_steps * step, step)
    result = trim.trim(tester)
    print(f"raw {raw_steps:+.1f} codes: os={result.os_code} fc={result.fc_code}")
    assert result.os_code == code
    assert result.fc_code == trim.FC_MID
    assert abs(result.offset_v) <= step / 2


def test_model_tester_fails_beyond_range():
    step = 0.219e-3
    with pytest.raises(trim.TrimError):
        trim.trim(model.ModelTester(tuned_network(), 40 * step, step))


def test_prediction_is_repeatable_and_judged():
    table = model.block_figures(figures())
    first = model.predict(table, table, tuned_network(), count=20)
    second = model.predict(table, table, tuned_network(), count=20)
    assert [d.trimmed_v for d in first] == [d.trimmed_v for d in second]
    yields, misses = model.judge(first, typical=True)
    print(yields)
    assert yields["offset_trimmed"] == 100.0 and not misses


@pytest.mark.parametrize("shares, cause", [({"gm1": 0.1e-3, "gm2": 0.0, "gm3": 0.0, "buf": 1.8e-3}, "buf"),
                                           ({"gm1": 1.8e-3, "gm2": 0.0, "gm3": 0.0, "buf": 0.1e-3}, "gm1")])
def test_miss_names_the_largest_share(shares, cause):
    die = model.Die(3, shares, 1.9e-3, 32, 8, 1.9e-3, 0.0, 0.1)
    yields, misses = model.judge([die], typical=False)
    assert yields["offset_trimmed"] == 0.0 and yields["trim_found"] == 100.0
    assert misses == [(3, "offset_trimmed", pytest.approx(0.4e-3), cause, "")]


def test_failed_trim_is_a_miss_of_its_own():
    shares = {"gm1": 0.1e-3, "gm2": 0.0, "gm3": 0.0, "buf": 0.2e-3}
    die = model.Die(5, shares, 0.3e-3, 32, 0, 0.1e-3, 0.25, 0.1, "cutoff search ended on rail code 0")
    yields, misses = model.judge([die], typical=True)
    assert yields == {"trim_found": 0.0, "offset_trimmed": 100.0, "offset_trim_range": 100.0,
                      "cutoff_typical": 0.0}
    assert [(m[1], m[3]) for m in misses] == [("trim_found", "cutoff code 0"), ("cutoff_typical", "cutoff code 0")]


# ngspice output

def test_parse_known_answer():
    text = "ngspice 12 -> echo\ngm_a = 1.5e-06\nnoise\ngm_b = -2\n"
    assert blockruns.parse(text, ["gm_a", "gm_b"]) == {"gm_a": 1.5e-6, "gm_b": -2.0}


@pytest.mark.parametrize("text", ["gm_a = 1.5e-06\ngm_b = 1.2.3\n", "gm_a = 1.5e-06\n",
                                  "gm_a = 1.5e-06\ngm_b = nan\n", "gm_a = 1.5e-06\ngm_b = -inf\n"])
def test_parse_garbled_output_fails(text):
    with pytest.raises(sim.SimulationError):
        blockruns.parse(text, ["gm_a", "gm_b"])


def test_read_columns_garbled_fails(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("10 1 2 10 3 4\n100 5 6 100 7 8\n")
    frequency, values = blockruns.read_columns(good, 2)
    assert values[1, 1] == 7 + 8j
    for name, text in [("short.dat", "10 1 2\n100 5 6\n"), ("text.dat", "10 1 x 10 3 4\n100 5 6 100 7 8\n"),
                       ("empty.dat", "")]:
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(sim.SimulationError):
            blockruns.read_columns(path, 2)
    with pytest.raises(sim.SimulationError):
        blockruns.read_columns(tmp_path / "missing.dat", 2)


def test_cutoff_string_parse(tmp_path):
    good = tmp_path / "cells.spice"
    good.write_text(".subckt heila_bias vdd vss\n"
                    "xsegment3 a b vss rppd w=1u l=89.18u b=0\nxsegment2 a b vss rppd w=1u l=44.45u b=0\n"
                    "xsegment1 a b vss rppd w=1u l=22.09u b=0\nxsegment0 a b vss rppd w=1u l=10.93u b=0\n"
                    "xfixed1 a b vss rppd w=1u l=72.43u b=0\nxfixed2 a b vss rppd w=1u l=72.43u b=0\n.ends\n")
    assert blockruns.cutoff_string(good) == ([10.93, 22.09, 44.45, 89.18], pytest.approx(144.86))
    broken = tmp_path / "broken.spice"
    broken.write_text(good.read_text().replace("xsegment2", "xother2"))
    with pytest.raises(sim.SimulationError):
        blockruns.cutoff_string(broken)


def test_natural_frequency_and_q_of_the_network():
    for sign, q in ((1.0, 1 / math.sqrt(2)), (-1.0, None)):
        w0, found = network(sign3=sign).natural()
        print(f"gm3 sign {sign:+.0f}: w0 {w0:.6g} rad/s, Q {found:.4f}")
        assert w0 == pytest.approx(GM / C, rel=2e-3)
        if q:
            assert found == pytest.approx(q, rel=2e-3)
        else:
            assert found > 1.5 / math.sqrt(2)


class FakeProbe:
    """A buffer probe whose offset is a fixed sum of device threshold steps."""

    def __init__(self, sensitivity):
        self.sensitivity = sensitivity
        self.stepped = {}

    def send(self, commands):
        lines = []
        for command in commands:
            if command.startswith("alter"):
                device = command.split(".")[2]
                self.stepped[device] = float(command.split("=")[-1])
            elif command.startswith("let base_buf") or command.startswith("let shift_buf"):
                offset = sum(self.sensitivity[d] * v for d, v in self.stepped.items())
                name = command.split()[1]
                value = offset if name == "base_buf" else offset - 0.0
                lines.append(f"{name} = {value:.12g}")
            elif command.startswith("let ratio_buf"):
                lines.append("ratio_buf = 0.04")
        return "\n".join(lines) + "\n"


def test_offset_shares_step_every_device_that_matters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt heila_buf vdd vss inp inn out ib vgp\n"
                       "xmp1 a b c d sg13_lv_pmos w=80u l=10u ng=8\nxmp2 a b c d sg13_lv_pmos w=80u l=10u ng=8\n"
                       "xmna1 a b c d sg13_lv_nmos w=10u l=10u ng=1\nxmna2 a b c d sg13_lv_nmos w=10u l=10u ng=1\n"
                       "xmnd1 a b c d sg13_lv_nmos w=5u l=10u ng=1\nxmnd2 a b c d sg13_lv_nmos w=5u l=10u ng=1\n.ends\n")
    # the input pair cancels when stepped together, the bias stack is negligible
    sensitivity = {"xmp1": 0.2, "xmp2": -0.2, "xmna1": 0.05, "xmna2": 0.03, "xmnd1": 2e-5, "xmnd2": 1e-5}
    shares = blockruns.offset_shares(FakeProbe(sensitivity), netlist, {}, {}, "buf")["buf"]
    found = {row["device"]: row["sensitivity"] for row in shares}
    print(found)
    for device in ("xmp1", "xmp2", "xmna1", "xmna2"):
        assert found[device] == pytest.approx(sensitivity[device], rel=1e-6)
    assert found["xmnd1"] == pytest.approx(1.5e-5) and found["xmnd2"] == pytest.approx(1.5e-5)
    assert [row["device"] for row in shares] == list(sensitivity)
