"""gm/ID table known answers"""

import csv

import pytest

from heila import gmid


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    print("gmid: sweeping the tt corner")
    return gmid.load(gmid.build("tt", folder))


def test_forward_bias_lowers_threshold_and_raises_gmb(table):
    forward = gmid.lookup(table, "pmos", 10.0, 0.2, 24)
    reverse = gmid.lookup(table, "pmos", 10.0, -0.2, 24)
    # a forward-biased well lowers |VT|, so less VSG for the same gm/ID
    assert forward["vgs"] < reverse["vgs"] - 0.03
    assert forward["gmb_gm"] > reverse["gmb_gm"]
    assert 0.15 < forward["gmb_gm"] < 0.3


def test_nmos_forward_bias_too(table):
    forward = gmid.lookup(table, "nmos", 10.0, 0.2, 20)
    reverse = gmid.lookup(table, "nmos", 10.0, -0.2, 20)
    assert forward["vgs"] < reverse["vgs"] - 0.03


def test_weak_inversion_current_density(table):
    # longer devices carry less current per um at the same gm/ID, about as 1/L
    short = gmid.lookup(table, "pmos", 5.0, 0.0, 24)["id_per_um"]
    long = gmid.lookup(table, "pmos", 10.0, 0.0, 24)["id_per_um"]
    assert 1.6 < short / long < 2.4


def test_lookup_outside_range_fails(table):
    with pytest.raises(ValueError):
        gmid.lookup(table, "pmos", 10.0, 0.0, 60)
    with pytest.raises(KeyError):
        gmid.lookup(table, "pmos", 3.0, 0.0, 20)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.csv"
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows([["device", "vgs"], ["pmos", "0.3"]])
    with pytest.raises(ValueError):
        gmid.load(path)
