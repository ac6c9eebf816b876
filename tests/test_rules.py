"""Known answers of the latch-up and wide-metal measurement"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rules_cases as cases  # noqa: E402

RULES = ROOT / "layout" / "rules.py"
LINE = re.compile(r"^\s+(\S+)\s+worst (\S+) (?:um|tie) .*at \((\S+), (\S+)\), limit (\S+) um\s+(pass|FAIL)$")


def run(path):
    print(f"measuring {path.name}")
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    worst = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            name, value, x, y, limit, status = match.groups()
            value = float("inf") if value == "no" else float(value)
            worst[name] = (value, float(x), float(y), status)
    return result.returncode, worst, result.stdout


# Latch-up: N+ outside n-well within 20 um of a substrate tie

def test_lu_b_far_end_just_inside(tmp_path):
    path = cases.write(tmp_path / "lu_inside.gds", cases.tie(-1, 0, 0, 1) + cases.nplus(10, 0, 19.9, 1))
    code, worst, _ = run(path)
    assert code == 0
    assert worst["LU.b"][0] == pytest.approx(19.9, abs=0.005)
    assert worst["LU.b"][3] == "pass"


def test_lu_b_far_end_just_outside(tmp_path):
    # the near end is 10 um away, so a nearest-point measurement would pass it
    path = cases.write(tmp_path / "lu_outside.gds", cases.tie(-1, 0, 0, 1) + cases.nplus(10, 0, 20.1, 1))
    code, worst, _ = run(path)
    assert code == 1
    assert worst["LU.b"][0] == pytest.approx(20.1, abs=0.005)
    assert worst["LU.b"][1] == pytest.approx(20.1, abs=0.05)
    assert worst["LU.b"][3] == "FAIL"


@pytest.mark.parametrize("offset, passes", [(14.0, True), (14.3, False)])
def test_lu_b_diagonal_is_euclidean(tmp_path, offset, passes):
    # 14.0 um each way is 19.80 um; 14.3 um each way is 20.22 um
    shapes = cases.tie(-1, -1, 0, 0) + cases.nplus(offset - 0.5, offset - 0.5, offset, offset)
    code, worst, _ = run(cases.write(tmp_path / "lu_diagonal.gds", shapes))
    assert worst["LU.b"][0] == pytest.approx(offset * 2 ** 0.5, abs=0.005)
    assert (code == 0) == passes


def test_lu_b_ignores_n_plus_inside_well(tmp_path):
    shapes = cases.tie(-1, 0, 0, 1) + cases.nplus(40, 0, 41, 1) + [(cases.NWELL, 39, -1, 42, 2)]
    code, _, output = run(cases.write(tmp_path / "lu_well.gds", shapes))
    assert code == 0
    assert "no N+ active outside n-well" in output


def test_lu_b_p_plus_in_well_is_no_tie(tmp_path):
    # a P+ area inside an n-well is next to the N+, the only real tie is 30 um away
    shapes = (cases.tie(-1, 0, 0, 1) + cases.tie(27, 0, 28, 1) + [(cases.NWELL, 26, -1, 29, 2)]
              + cases.nplus(29.5, 0, 30, 1))
    code, worst, _ = run(cases.write(tmp_path / "lu_ptap_in_well.gds", shapes))
    assert code == 1
    assert worst["LU.b"][0] == pytest.approx(30.0, abs=0.005)


def test_lu_b_without_any_tie_fails(tmp_path):
    code, worst, _ = run(cases.write(tmp_path / "lu_no_tie.gds", cases.nplus(0, 0, 1, 1)))
    assert code == 1
    assert worst["LU.b"][3] == "FAIL"


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lu_b_reports_the_worst_of_two(tmp_path, order):
    near = cases.nplus(24, 0, 25, 1)
    far = cases.nplus(-31, 0, -30, 1)
    shapes = cases.tie(-1, 0, 0, 1) + (near + far if order == "near_first" else far + near)
    code, worst, _ = run(cases.write(tmp_path / f"lu_two_{order}.gds", shapes))
    assert code == 1
    assert worst["LU.b"][0] == pytest.approx(30.0, abs=0.005)
    assert worst["LU.b"][1] < -29


# Space beside wide lines

@pytest.mark.parametrize("layer, rule, width, space, passes", [
    ("Metal1", "M1.e", 0.4, 0.23, True),
    ("Metal1", "M1.e", 0.4, 0.21, False),
    ("Metal2", "M2.e", 0.45, 0.25, True),
    ("Metal2", "M2.e", 0.45, 0.23, False),
    ("Metal3", "M3.e", 0.45, 0.25, True),
    ("Metal3", "M3.e", 0.45, 0.23, False),
    ("Metal4", "M4.e", 0.45, 0.25, True),
    ("Metal4", "M4.e", 0.45, 0.23, False),
    ("Metal5", "M5.e", 0.45, 0.25, True),
    ("Metal5", "M5.e", 0.45, 0.23, False),
])
def test_wide_space_limit(tmp_path, layer, rule, width, space, passes):
    path = cases.write(tmp_path / f"{rule}_{space}.gds", cases.lines(layer, width, space, 2.0))
    code, worst, _ = run(path)
    assert worst[rule][0] == pytest.approx(space, abs=0.001)
    assert (code == 0) == passes


def test_metal1_space_fails_on_metal2(tmp_path):
    # 0.23 um beside a 0.45 um line meets Metal1's 0.22 um and misses Metal2's 0.24 um
    for layer, rule, passes in [("Metal1", "M1.e", True), ("Metal2", "M2.e", False)]:
        code, worst, _ = run(cases.write(tmp_path / f"{layer}.gds", cases.lines(layer, 0.45, 0.23, 2.0)))
        assert worst[rule][3] == ("pass" if passes else "FAIL")
        assert (code == 0) == passes


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.3, 0.19), ("Metal2", 0.39, 0.22)])
def test_line_at_the_width_is_not_wide(tmp_path, layer, width, space):
    code, _, output = run(cases.write(tmp_path / "narrow.gds", cases.lines(layer, width, space, 2.0)))
    assert code == 0
    assert f"no {layer} line wider than" in output


@pytest.mark.parametrize("run_length, passes", [(0.9, True), (1.1, False)])
def test_wide_space_needs_the_run(tmp_path, run_length, passes):
    code, worst, _ = run(cases.write(tmp_path / "run.gds", cases.lines("Metal1", 0.4, 0.2, run_length)))
    assert (code == 0) == passes


@pytest.mark.parametrize("layer, rule, space, run_length, passes", [
    ("Metal2", "M2.f", 0.61, 11.0, True),
    ("Metal2", "M2.f", 0.59, 11.0, False),
    ("Metal1", "M1.f", 0.59, 11.0, False),
    ("Metal2", "M2.f", 0.5, 9.5, True),
])
def test_very_wide_space(tmp_path, layer, rule, space, run_length, passes):
    path = cases.write(tmp_path / f"{rule}.gds", cases.lines(layer, 10.5, space, run_length))
    code, worst, output = run(path)
    if run_length > 10:
        assert worst[rule][0] == pytest.approx(space, abs=0.001)
    else:
        assert f"{rule}" in output and worst.get(rule) is None
    assert (code == 0) == passes


@pytest.mark.parametrize("space, run_length, passes", [(5.1, 60.0, True), (4.9, 60.0, False), (4.0, 45.0, True)])
def test_top_metal2_space(tmp_path, space, run_length, passes):
    path = cases.write(tmp_path / "tm2.gds", cases.lines("TopMetal2", 5.5, space, run_length, neighbour=2.0))
    code, worst, _ = run(path)
    if run_length > 50:
        assert worst["TM2.bR"][0] == pytest.approx(space, abs=0.001)
    assert (code == 0) == passes


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_wide_space_reports_the_worst_of_two(tmp_path, order):
    small = [(8, 0, 0, 6, 0.4), (8, 1, 0.6, 4, 0.8)]
    large = [(8, 0, 10, 6, 10.4), (8, 1, 10.55, 4, 10.75)]
    shapes = small + large if order == "small_first" else large + small
    code, worst, _ = run(cases.write(tmp_path / f"m1_two_{order}.gds", shapes))
    assert code == 1
    assert worst["M1.e"][0] == pytest.approx(0.15, abs=0.001)
    assert worst["M1.e"][2] == pytest.approx(10.475, abs=0.01)


# Inputs that cannot be measured

def test_missing_file_fails(tmp_path):
    code, _, output = run(tmp_path / "absent.gds")
    assert code != 0
    assert "no such file" in output


def test_garbled_gds_fails(tmp_path):
    good = cases.write(tmp_path / "good.gds", cases.lines("Metal1", 0.4, 0.3, 2.0))
    data = good.read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data[:40] + bytes(range(256)) * 2 + data[40:])
    code, _, output = run(garbled)
    assert code != 0
    assert "error" in output


def test_empty_layout_fails(tmp_path):
    code, _, output = run(cases.write(tmp_path / "empty.gds", [(63, 0, 0, 1, 1)]))
    assert code != 0
    assert "no Activ and no metal" in output
