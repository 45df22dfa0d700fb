import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import netlist  # noqa: E402
from netlist import Capacitor, Transistor  # noqa: E402

HERE = os.path.dirname(__file__)
OTA1 = os.path.join(HERE, "..", "cells", "ota1.sp")
CASES = os.path.join(HERE, "cases")
FORMS = os.path.join(CASES, "layout_ota1_forms.sp")


def variant(tmp_path, source, old, new):
    with open(source) as handle:
        text = handle.read()
    assert text.count(old) == 1, old
    path = tmp_path / "ota1.sp"
    path.write_text(text.replace(old, new))
    return str(path)


# PRODUCT

def test_product_sizes():
    transistors, capacitors = netlist.cell_devices(OTA1, "ota1")
    assert len(transistors) == 56 and len(capacitors) == 5
    assert transistors["xtail"] == Transistor("sg13_lv_pmos", "tail", "vbp", "vdd", "vdd", 40, 0.5, 10)
    assert transistors["xinp"] == Transistor("sg13_lv_pmos", "dp", "gp", "tail", "tail", 48, 0.5, 8)
    assert transistors["xpdn"] == Transistor("sg13_lv_nmos", "pdb", "pd", "vss", "vss", 0.5, 0.13, 1)
    assert capacitors["xccp"] == Capacitor("outp", "cmfb", 16, 16)
    assert capacitors["xch"] == Capacitor("hp", "hn", 14, 14)


def test_patched_size_is_read_back(tmp_path):
    path = variant(tmp_path, OTA1,
                   "xinp dp gp tail tail sg13_lv_pmos w=48u",
                   "xinp dp gp tail tail sg13_lv_pmos w=96u")
    transistors, _ = netlist.cell_devices(path, "ota1")
    assert (transistors["xinp"].width, transistors["xinp"].fingers) == (96, 8)
    assert transistors["xinn"].width == 48


# WRITTEN FORMS

def test_continuations_comments_and_scales():
    transistors, capacitors = netlist.cell_devices(FORMS, "ota1")
    assert transistors["xinp"] == Transistor("sg13_lv_pmos", "dp", "inp", "tail", "tail", 48, 0.5, 8)
    assert transistors["xinn"] == Transistor("sg13_lv_pmos", "dn", "inn", "tail", "tail", 48, 0.5, 8)
    assert transistors["xdp"].length == 0.5
    assert transistors["xsw"] == Transistor("sg13_lv_nmos", "outp", "p1", "outn", "vss", 1, 0.13, 1)
    assert capacitors == {"xcc": Capacitor("outp", "outn", 16, 16)}


# BROKEN NETLISTS

@pytest.mark.parametrize("case, message", [
    ("layout_ota1_garbled.sp", "unread size '4o8u'"),
    ("layout_ota1_incomplete.sp", "no ota1 subcircuit"),
])
def test_broken_case_fails(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.cell_devices(os.path.join(CASES, case), "ota1")


@pytest.mark.parametrize("old, new, message", [
    ("w=4u l=500n", "w=4u", "no l"),
    ("ng=4", "ng=2.5", "not a finger count"),
    ("ng=4", "ng=4 m=2", "unread parameter 'm=2'"),
    ("xdp dp dp vss vss", "xdp dp dp vss", "unread line"),
    ("xdp dp dp vss vss sg13_lv_nmos", "xdp dp dp vss vss sg13_hv_nmos", "unread line"),
    ("xdp dp dp", "xinp dp dp", "appears twice"),
    ("XSW OUTP", "MSW OUTP", "unread line"),
    ("l=500n", "l=0u", "not positive"),
])
def test_broken_line_fails(tmp_path, old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.cell_devices(variant(tmp_path, FORMS, old, new), "ota1")


# LAYOUT UNITS

def test_unit_counts():
    transistors, _ = netlist.cell_devices(FORMS, "ota1")
    table = {"xinp": 2, "xinn": 2, "xdp": 1, "xsw": 1}
    assert netlist.unit_counts(transistors, table, "UNITS") == {"xinp": 4, "xinn": 4, "xdp": 4, "xsw": 1}


@pytest.mark.parametrize("change, message", [
    ({"xinp": 3}, "xinp has 8 fingers, not a whole number of 3-finger units"),
    ({"xextra": 1}, "xextra in UNITS is not in the netlist"),
    ({"xsw": None}, "xsw has no entry in UNITS"),
])
def test_unit_counts_fail(change, message):
    transistors, _ = netlist.cell_devices(FORMS, "ota1")
    table = {"xinp": 2, "xinn": 2, "xdp": 1, "xsw": 1}
    table.update(change)
    table = {name: count for name, count in table.items() if count is not None}
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.unit_counts(transistors, table, "UNITS")
