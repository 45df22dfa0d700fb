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
