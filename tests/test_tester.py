"""Parsing of the tester's back end and the report"""

import io
from pathlib import Path

import pytest

from heila import report, sim, trim
from heila.session import FAILURE, Session
from heila.tester import NgspiceTester, logic_levels, read_state

CASES = Path(__file__).parent / "cases"


# saved states

def test_state_known_answer():
    state = read_state((CASES / "powerup_state.ic").read_text())
    assert state["xdut.n1"] == pytest.approx(0.5995)
    assert state["in"] == pytest.approx(0.6)
    assert state["xdut.rdy"] == pytest.approx(1.2)


@pytest.mark.parametrize("text", [
    ".ic v(xdut.n1) = 0.5\n.ic v(xdut.n2) 0.3\n",
    ".ic v(xdut.n1) = half\n",
    ".ic v(in) = 0.6\n",
    "",
])
def test_state_garbled_or_empty_fails(text):
    with pytest.raises(sim.SimulationError):
        read_state(text)


# logic levels

def test_logic_levels_follow_the_bits():
    levels = logic_levels(0b000101, 0b0010, 1.2)
    assert levels["xdut.xdac.ostrue0"] == 1.2 and levels["xdut.xdac.osbar0"] == 0
    assert levels["xdut.xdac.ostrue1"] == 0 and levels["xdut.xdac.osbar1"] == 1.2
    assert levels["xdut.xdac.ostrue2"] == 1.2
    assert levels["xdut.xbias.fc1_bar"] == 0 and levels["xdut.xbias.fc0_bar"] == 1.2


def test_logic_levels_bit_order():
    low, high = logic_levels(1, 0, 1.0), logic_levels(trim.OS_MID, 0, 1.0)
    assert low["xdut.xdac.ostrue0"] == 1.0 and low["xdut.xdac.ostrue5"] == 0
    assert high["xdut.xdac.ostrue0"] == 0 and high["xdut.xdac.ostrue5"] == 1.0


# session answers

class Answers(Session):
    """A session whose ngspice answers are typed in."""

    def __init__(self, answer):
        self.answer = answer
        self.folder = Path(".")
        self.count = 0

    def send(self, commands, timeout=None):
        self.count += 1
        failure = FAILURE.search(self.answer)
        if failure:
            raise sim.SimulationError(self.answer[failure.start():].splitlines()[0])
        return self.answer


def test_values_known_answer():
    session = Answers("ngspice 3 -> op\noffset_v = 1.25e-03\nsupply_a = -8.4e-06\n")
    values = session.values(["offset_v", "supply_a"], ["op"])
    assert values == {"offset_v": pytest.approx(1.25e-3), "supply_a": pytest.approx(-8.4e-6)}


@pytest.mark.parametrize("answer", [
    "supply_a = -8.4e-06\n",
    "offset_v = 1.2.5e-03\nsupply_a = -8.4e-06\n",
    "offset_v =\nsupply_a = -8.4e-06\n",
])
def test_values_missing_or_garbled_fails(answer):
    with pytest.raises(sim.SimulationError):
        Answers(answer).values(["offset_v", "supply_a"], ["op"])


@pytest.mark.parametrize("answer", [
    "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\noffset_v = 1e-3\n",
    "Note: Transient op started\noffset_v = 1e-3\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.4e-05\n",
    "Error: unknown parameter\n",
])
def test_failed_analyses_fail(answer):
    with pytest.raises(sim.SimulationError):
        Answers(answer).values(["offset_v"], ["op"])


def test_gmin_stepping_that_completes_passes():
    answer = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
              "Note: True gmin stepping completed\noffset_v = 6.9e-4\n")
    assert Answers(answer).values(["offset_v"], ["op"])["offset_v"] == pytest.approx(6.9e-4)


def test_plain_notes_pass():
    answer = "Note: Starting dynamic gmin stepping\noffset_v = 2e-3\n"
    assert Answers(answer).values(["offset_v"], ["op"])["offset_v"] == pytest.approx(2e-3)


# report lines

def test_report_keeps_every_run():
    runs = report.parse_runs((CASES / "signoff_sim_noise.txt").read_text(), "noise", "tt")
    assert [conditions for conditions, _ in runs] == ["temp=27.0", "temp=85.0"]
    assert runs[0][1]["in_uvrms"] == "159.2"
    assert runs[1][1]["in_uvrms"] == "169.4"


def test_report_other_corner():
    runs = report.parse_runs((CASES / "signoff_sim_noise.txt").read_text(), "noise", "ss_cold")
    assert runs == [("temp=27.0", {"in_uvrms": "201.5", "out_uvrms": "200.2"})]


@pytest.mark.parametrize("text", ["", "noise tt temp=27.0: in_uvrms 159.2\n", "ac tt: atten=60\n"])
def test_report_missing_or_garbled_fails(text):
    with pytest.raises(report.ReportError):
        report.parse_runs(text, "noise", "tt")


# corners

def test_corners_from_limits():
    assert sim.CORNERS["ss_cold"]["temp"] == -40
    assert sim.CORNERS["ff_hot"]["vdd"] == pytest.approx(1.32)
    assert sim.CORNERS["tt"]["res"] == "typ"


def test_corners_missing_file_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"tt\"\nvdd = \n")
    with pytest.raises(sim.SimulationError):
        sim.read_corners(garbled)


# trimmed response files

def test_response_missing_or_garbled_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.nominal_response("tt", tmp_path)
    path = tmp_path / "tt" / "cutoff"
    path.mkdir(parents=True)
    (path / "response.dat").write_text("10 0\n100\n")
    with pytest.raises((report.ReportError, ValueError)):
        report.nominal_response("tt", tmp_path)


def test_response_known_answer(tmp_path):
    path = tmp_path / "ff_hot" / "cutoff"
    path.mkdir(parents=True)
    (path / "response.dat").write_text("# f g\n10 0\n1e4 -3.01\n1e6 -60\n")
    data = report.nominal_response("ff_hot", tmp_path)
    assert data[1, 1] == pytest.approx(-3.01) and data[2, 0] == pytest.approx(1e6)


# readings of a tester whose session answers are typed in

def bare_tester(answer):
    tester = object.__new__(NgspiceTester)
    tester.session = Answers(answer)
    tester.codes = tester.loaded = (trim.OS_MID, trim.FC_MID)
    tester.temp, tester.vdd, tester.in_volts = 27.0, 1.2, 0.6
    tester.decks, tester.last, tester.logic = 1, None, {}
    return tester


POINT = "in_v = 0.6\nout_v = 0.6005\noffset_v = 5.0e-04\nsupply_a = -8.0e-06\n"


def test_two_tones_known_answer():
    tester = bare_tester(POINT + "gain0 = -0.05\ngain1 = -3.06\ntone = 10000\n")
    assert tester.gain_db(1e4) == pytest.approx(-3.01)


@pytest.mark.parametrize("tones", [
    "gain0 = -0.05\ngain1 = -3.06\ntone = 5050\n",
    "gain0 = -0.05\ntone = 10000\n",
    "gain0 = -0.05\ngain1 = -3.06\n",
])
def test_two_tones_wrong_or_missing_fails(tones):
    with pytest.raises((trim.TrimError, sim.SimulationError)):
        bare_tester(POINT + tones).gain_db(1e4)


def test_same_point_is_read_once():
    tester = bare_tester(POINT)
    assert tester.offset() == pytest.approx(5e-4)
    sent = tester.session.count
    assert tester.offset() == pytest.approx(5e-4)
    assert tester.session.count == sent
    tester.decks += 1
    tester.offset()
    assert tester.session.count > sent


class Recorder(Answers):
    """Answers that also keep every command sent."""

    def __init__(self, answer):
        super().__init__(answer)
        self.sent = []

    def send(self, commands, timeout=None):
        self.sent += commands
        return super().send(commands, timeout)


def test_code_change_alters_pins_and_clamps():
    tester = bare_tester(POINT)
    tester.session = Recorder(POINT)
    tester.logic = {"xdut.xdac.ostrue0": "bit0", "xdut.xdac.osbar0": "bit1",
                    "xdut.xdac.ostrue5": "bit2", "xdut.xbias.fc1_bar": "bit3"}
    tester.set_codes(0b000101, 0b0010)
    tester.apply_codes()
    sent = tester.session.sent
    assert "alter vos0 dc=1.2" in sent and "alter vos1 dc=0" in sent and "alter vos2 dc=1.2" in sent
    assert "alter vos5 dc=0" in sent and "alter vfc1 dc=1.2" in sent and "alter vfc0 dc=0" in sent
    assert "alter vbit0 dc=1" in sent and "alter vbit1 dc=0" in sent
    assert "alter vbit2 dc=0" in sent and "alter vbit3 dc=0" in sent
    assert not any(command.startswith(("reset", "alterparam")) for command in sent)


def test_reading_is_the_last_point_with_the_clamps_released():
    tester = bare_tester(POINT)
    tester.session = Recorder(POINT)
    tester.offset()
    sent = tester.session.sent
    assert "dc vctl 1 0 -1" in sent
    assert "let offset_v = out_v - in_v" in sent and "let out_v = v(out)[1]" in sent


@pytest.mark.parametrize("temp, vdd, slope, sweep", [
    (85.0, 1.08, "alter vslope dc=-0.00206896552", "dc temp 27 85 4.83333333"),
    (-40.0, 1.32, "alter vslope dc=-0.00179104478", "dc temp 27 -40 -4.78571429"),
    (27.0, 1.32, None, "dc vvdd 1.2 1.32 0.02"),
])
def test_supply_and_temperature_walk_together(tmp_path, temp, vdd, slope, sweep):
    tester = bare_tester(POINT)
    tester.session = Recorder(POINT)
    tester.folder = tmp_path
    (tmp_path / "present.ic").write_text(".ic v(xdut.n1) = 0.6\n")
    loads = []
    tester.load = loads.append
    tester.sweep_supply_and_temp(vdd, temp)
    sent = tester.session.sent
    assert sweep in sent
    assert (slope in sent) if slope else not any("vslope" in command for command in sent)
    assert tester.vdd == vdd and tester.temp == temp and loads == [{"xdut.n1": 0.6}]


def test_dead_bias_fails():
    with pytest.raises(trim.TrimError, match="bias did not start"):
        bare_tester(POINT.replace("-8.0e-06", "-2.0e-09")).offset()


# sign-off tables

def test_corner_table_known_answer(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open\nheila:spec:offset_drift  attempt 1\n")
    table = report.corner_table(CASES / "values_small.csv", pending)
    lines = table.splitlines()
    assert lines[0] == "| row | tt | ss_cold | ff_hot | unit | status |"
    assert lines[2] == "| offset_drift | 0.0038 to 0.5361 |  | 0.61 | mV | open, no value in 1 runs |"
    assert lines[3] == "| power | 10.01 |  |  | uW | met |"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\npower,tt,10\n",
    "row,where,value,unit,netlist\npower,tt,ten,uW,schematic\n",
    "row,where,value,unit,netlist\npower,hot,10,uW,schematic\n",
    "row,where,value,unit,netlist\npower,tt,10,uW\n",
])
def test_corner_table_missing_or_garbled_fails(tmp_path, text):
    pending = tmp_path / "pending"
    pending.write_text("")
    values = tmp_path / "values.csv"
    if text:
        values.write_text(text)
    with pytest.raises(report.ReportError):
        report.corner_table(values, pending)


def test_limits_from_a_configuration_and_its_include(tmp_path):
    print("report: bounds read through an include")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "base.toml").write_text(
        '[[spec]]\nname = "power"\nfigure = "power.uw"\nmax = 50\n'
        '[[spec]]\nname = "dc_gain"\nfigure = "dcgain.gain"\nmin = 0.98\nmax = 1.02\n')
    config = tmp_path / "signoff" / "top.toml"
    config.write_text('include = "signoff/base.toml"\n'
                      '[[spec]]\nname = "offset_drift"\nfigure = "offset.drift_mv"\nmin = -0.5\n')
    limits = report.read_limits(config)
    assert limits == {"offset_drift": "at least -0.5", "power": "at most 50", "dc_gain": "0.98 to 1.02"}
    pending = tmp_path / "pending"
    pending.write_text("")
    table = report.corner_table(CASES / "values_small.csv", pending, limits=limits)
    assert table.splitlines()[3] == "| power | at most 50 | 10.01 |  |  | uW | schematic | met |"


def test_limits_missing_row_or_bound_fails(tmp_path):
    config = tmp_path / "top.toml"
    config.write_text('[[spec]]\nname = "power"\nfigure = "power.uw"\n')
    with pytest.raises(report.ReportError, match="no bound"):
        report.read_limits(config)
    with pytest.raises(report.ReportError, match="no limits"):
        report.read_limits(tmp_path / "absent.toml")
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(report.ReportError, match="no limit for row"):
        report.corner_table(CASES / "values_small.csv", pending, limits={"power": "at most 50"})
