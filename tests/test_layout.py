"""Drawn core scripts: ports, placement and the kit rules"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import heila_dac  # noqa: E402
import heila_gm  # noqa: E402

PORTS = {
    "heila_dac": ["vdd", "vss", "os0", "os1", "os2", "os3", "os4", "os5", "ib", "trp", "trn"],
    "heila_gm": ["vdd", "vss", "inp", "inn", "out", "ib", "vgpp", "vgpn", "trp", "trn"],
}
PIN_LAYERS = {(8, 2), (10, 2), (30, 2), (50, 2)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    print("building both cells")
    heila_dac.build(folder / "heila_dac.gds")
    heila_gm.build(folder / "heila_gm.gds", ROOT / "spice" / "heila_gm.spice")
    return folder


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_port_is_labelled_on_metal_in_the_top_cell(built, cell):
    library = gdstk.read_gds(str(built / f"{cell}.gds"))
    tops = library.top_level()
    assert [top.name for top in tops] == [cell]
    labels = [(label.text, (label.layer, label.texttype)) for label in tops[0].labels]
    print(f"{cell}: {labels}")
    assert sorted(text for text, _ in labels) == sorted(PORTS[cell])
    assert all(layer in PIN_LAYERS for _, layer in labels)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_kit_rules_hold(built, cell):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(built / f"{cell}.gds")],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "0 violations" in result.stdout


def test_dac_units_share_the_array_centre():
    rows = heila_dac.unit_rows()
    for bit in range(6):
        places = [index for index, value in enumerate(rows) if value == bit]
        print(f"bit {bit}: {len(places)} units")
        assert len(places) == 2 ** bit
        if bit:
            assert sum(places) / len(places) == pytest.approx(31.5)
    assert rows.count(heila_dac.FIXED) == 1


def test_gm_refuses_a_device_it_does_not_place(tmp_path):
    netlist = (ROOT / "spice" / "heila_gm.spice").read_text().replace(
        ".ends", "xspare vdd ib vdd vdd sg13_lv_pmos w=4u l=5u ng=1\n.ends")
    changed = tmp_path / "heila_gm.spice"
    changed.write_text(netlist)
    with pytest.raises(ValueError, match="spare"):
        heila_gm.build(tmp_path / "heila_gm.gds", changed)
    assert not (tmp_path / "heila_gm.gds").exists()


def test_gm_needs_its_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        heila_gm.build(tmp_path / "heila_gm.gds", tmp_path / "absent.spice")
