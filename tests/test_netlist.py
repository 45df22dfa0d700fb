import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import netlist  # noqa: E402

SWNET = os.path.join(os.path.dirname(__file__), "..", "cells", "swnet.sp")


def product():
    with open(SWNET) as handle:
        return handle.read()


def variant(tmp_path, *swaps):
    """The product's switch network with each (old line start, new line start) swapped in."""
    text = product()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "swnet.sp"
    path.write_text(text)
    return str(path)


# PRODUCT

def test_product_resonator_is_crossed():
    found = netlist.resonator(SWNET)
    assert found.sign == 1
    assert found.units == ((1.54, 1.54),)


def test_product_g_near_design():
    assert netlist.resonator_gain(SWNET) == pytest.approx(4.0e-4, rel=0.01)


def test_g_takes_the_unit_values_given():
    def doubled_resonator(width, length):
        return netlist.cmim_typical(width, length) * (2 if width < 2 else 1)
    ci1 = 5 * netlist.cmim_typical(35.5, 35.5)
    assert netlist.resonator_gain(SWNET, doubled_resonator) == pytest.approx(
        2 * netlist.cmim_typical(1.54, 1.54) / ci1)


def test_joined_continuation_lines(tmp_path):
    path = variant(tmp_path, ("xsgvp bgp ck2 v1n vss", "xsgvp bgp\n+ ck2 v1n vss"))
    assert netlist.resonator(path).sign == 1


# WIRING FAULTS

def test_same_side_gives_the_opposite_sign(tmp_path):
    path = variant(tmp_path, ("xsgvp bgp ck2 v1n", "xsgvp bgp ck2 v1p"), ("xsgvn bgn ck2 v1p", "xsgvn bgn ck2 v1n"))
    assert netlist.resonator(path).sign == -1
    assert netlist.resonator_gain(path) == pytest.approx(-4.0e-4, rel=0.01)


@pytest.mark.parametrize("swaps, message", [
    ([("xsgvp bgp ck2 v1n", "xsgvp bgp ck2 v1p")], "neither"),
    ([("xsgipn x2p ck1d agp", "xsgipn x2n ck1d agp")], "not as a resonator plate"),
    ([("xsgvp bgp ck2 v1n", "xsgvp bgp ck1 v1n")], "not as a resonator plate"),
    ([("xsgipn x2p ck1d agp", "xsgipn x2p ck2d agp")], "not as a resonator plate"),
    ([("xsggp bgp ck1 vcmi", "xsggp bgp ck1 vcm")], "not as a resonator plate"),
    ([("xcgp bgp agp", "xcgp bgp x2p")], "not as a resonator plate"),
    ([("xcgn bgn agn cap_cmim w=1.54u", "xcgn bgn agn cap_cmim w=1.5u")], "differs between the sides"),
    ([("xcgp bgp agp cap_cmim w=1.54u l=1.54u", "xcgp bgp agp cap_cmim w=1.54u")], "unread capacitor size"),
])
def test_other_wiring_fails(tmp_path, swaps, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.resonator(variant(tmp_path, *swaps))


def test_missing_resonator_fails(tmp_path):
    path = variant(tmp_path, ("xcgp bgp agp", "xcfake bgp agp"), ("xcgn bgn agn", "xcfaken bgn agn"))
    with pytest.raises(netlist.NetlistError, match="no resonator"):
        netlist.resonator(path)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no swnet"):
        netlist.resonator(str(path))


# SIZES IN THE BENCHES

ROOT = os.path.join(os.path.dirname(__file__), "..")
NOISE_DECK = os.path.join(ROOT, "model", "noise.sp")
STABILITY_DECK = os.path.join(ROOT, "bench", "stability.sp")


def expanded(deck, swnet=SWNET):
    with open(deck) as handle:
        return list(netlist.sized_lines(handle.read().splitlines(), swnet))


def instances(lines, prefix):
    """Size text of every line whose instance is prefix or prefix_N."""
    found = {}
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name == prefix or name.startswith(prefix + "_"):
            found[name] = " ".join(field for field in line.split() if field[:2] in ("w=", "l=", "ng"))
    return found


@pytest.mark.parametrize("deck", [NOISE_DECK, STABILITY_DECK])
def test_every_capacitor_of_the_decks_comes_from_the_netlist(deck):
    with open(deck) as handle:
        literal = [line for line in handle if "cap_cmim" in line and "{{" not in line and not line.startswith("*")]
    assert literal == []


@pytest.mark.parametrize("deck", [NOISE_DECK, STABILITY_DECK])
def test_first_integrator_as_in_the_netlist(deck):
    lines = expanded(deck)
    assert list(instances(lines, "xci1ip").values()) == ["w=35.5u l=35.5u"] * 5
    assert list(instances(lines, "xcs1ip").values()) == ["w=35.5u l=35.5u"]
    assert instances(lines, "xv1ip") == {"xv1ip": "w=13u l=0.13u"}
    assert list(instances(lines, "xci2ip").values()) == ["w=12.85u l=12.85u"] * 2


def test_stability_holding_summer_is_every_unit():
    lines = expanded(STABILITY_DECK)
    summer = {**instances(lines, "xcf1hp"), **instances(lines, "xcs1hp"), **instances(lines, "xcr1hp")}
    assert len(summer) == 21
    assert set(summer.values()) == {"w=6.3u l=6.3u"}


@pytest.mark.parametrize("deck", [NOISE_DECK, STABILITY_DECK])
def test_decks_follow_a_resized_network(tmp_path, deck):
    path = variant(tmp_path,
                   ("xcs1p b1p a1p cap_cmim w=35.5u l=35.5u", "xcs1p b1p a1p cap_cmim w=50u l=50u"),
                   ("xcs1n b1n a1n cap_cmim w=35.5u l=35.5u", "xcs1n b1n a1n cap_cmim w=50u l=50u"),
                   ("xci1p4 v1p x1p cap_cmim w=35.5u", "xci1p4 v1p x1p cap_cmim w=50u l=50u\n"
                    "xci1p5 v1p x1p cap_cmim w=35.5u"),
                   ("xci1n4 v1n x1n cap_cmim w=35.5u", "xci1n4 v1n x1n cap_cmim w=50u l=50u\n"
                    "xci1n5 v1n x1n cap_cmim w=35.5u"),
                   ("xs1vp b1p ck2 v1p vss sg13_lv_nmos w=13u", "xs1vp b1p ck2 v1p vss sg13_lv_nmos w=26u"))
    lines = expanded(deck, path)
    assert list(instances(lines, "xcs1ip").values()) == ["w=50u l=50u"]
    assert sorted(instances(lines, "xci1ip").values()) == ["w=35.5u l=35.5u"] * 5 + ["w=50u l=50u"]
    assert instances(lines, "xv1ip") == {"xv1ip": "w=26u l=0.13u"}


def test_unknown_device_fails():
    with pytest.raises(netlist.NetlistError, match="no switch or capacitor 'xnothere'"):
        list(netlist.sized_lines(["xa a b c 0 sg13_lv_nmos {{xnothere}}"], SWNET))


def test_two_sizes_on_a_line_fail():
    with pytest.raises(netlist.NetlistError, match="more than one"):
        list(netlist.sized_lines(["xa a b cap_cmim {{cs1}} {{ci1}}"], SWNET))


def test_lines_without_sizes_need_no_network(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\n.ends\n")
    assert list(netlist.sized_lines(["r1 a b 1k"], str(path))) == ["r1 a b 1k"]
