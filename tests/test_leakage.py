import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import leakage  # noqa: E402

CELLS = """.subckt swnet vdd vss a b
xbuf_p1bp ck1 p1_in vdd vdd sg13_lv_pmos w=8u l=0.13u
xbuf_p1bn ck1 p1_in vss vss sg13_lv_nmos w=4u l=0.13u
xcs a b cap_cmim w=10u l=10u
xs1 a ck1 b vdd sg13_lv_pmos
+ w=2u l=0.13u
.ends swnet
.subckt bias vdd vss iref
xp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=4u l=0.5u
.ends bias
"""

DECK = """* run
.subckt demwake vdda vssa
xswnet vdda vssa a b swnet
xbias vdda vssa iref bias
.ends demwake
.control
tran 1n 9u
.endc
.end
"""


def test_every_transistor_on_the_supply_gets_its_own_source():
    text, probes = leakage.split_supplies(CELLS)
    assert [(cell, name) for cell, name, _, _ in probes] == [
        ("swnet", "xbuf_p1bp"), ("swnet", "xs1"), ("bias", "xp1")]
    assert "vleak_xbuf_p1bp vdd vdd__xbuf_p1bp 0" in text
    assert "xbuf_p1bp ck1 p1_in vdd__xbuf_p1bp vdd__xbuf_p1bp sg13_lv_pmos w=8u l=0.13u" in text
    # a well tie on vdd counts too, and the continuation is joined
    assert "xs1 a ck1 b vdd__xs1 sg13_lv_pmos w=2u l=0.13u" in text
    assert "xbuf_p1bn ck1 p1_in vss vss" in text
    assert "xcs a b cap_cmim" in text


def test_the_probes_are_read_through_each_cell_instance():
    _, probes = leakage.split_supplies(CELLS)
    deck = leakage.probe_deck(DECK, probes)
    assert "meas tran leak0 avg i(v.xdut.xswnet.vleak_xbuf_p1bp)" in deck
    assert "meas tran leak2 avg i(v.xdut.xbias.vleak_xp1)" in deck
    assert "tran 1n 9u" not in deck


def test_a_cell_missing_from_the_top_fails():
    _, probes = leakage.split_supplies(CELLS + ".subckt comp vdd vss\nxtail t c vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends comp\n")
    with pytest.raises(leakage.LeakageError, match="comp"):
        leakage.probe_deck(DECK, probes)


def test_groups_and_shares_add_up():
    rows = [(30e-9, "swnet", "xbuf_p1bp", "ck1", "p1_in"), (10e-9, "bias", "xp1", "vbp1", "vbp1"),
            (20e-9, "swnet", "xbuf_p2cp", "ck2b", "ck2")]
    table = leakage.table(80e-9, rows)
    assert "| clock buffers | 2 | 50.0 | 62% |" in table
    assert "| bias | 1 | 10.0 | 12% |" in table
    assert "| sum of the devices | 3 | 60.0 | 75% |" in table
    # largest first
    assert table.index("| xbuf_p1bp |") < table.index("| xbuf_p2cp |") < table.index("| xp1 |")


def test_a_folder_without_the_run_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="run.sp"):
        leakage.run(str(tmp_path), str(tmp_path / "out"))
