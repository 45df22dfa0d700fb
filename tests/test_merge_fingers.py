import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

HEADER = ".subckt cell a b c vdd vss"


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xm")]


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:])


# MERGING

def test_two_fingers_with_swapped_ends_become_one_device():
    lines = [HEADER,
             "X1 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u",
             "X2 c b a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=9u w=3u l=0.5u",
             ".ends cell"]
    [device] = devices(merge_fingers.merge(lines))
    assert device[1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    sizes = params(device)
    assert float(sizes["w"]) == pytest.approx(5e-6)
    assert sizes["ng"] == "2"
    assert sizes["l"] == "0.5u"
    # X2's source lies on a, so its as belongs to the merged drain side
    assert float(sizes["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(sizes["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(sizes["pd"]) == pytest.approx(4e-6 + 9e-6)
    assert float(sizes["ps"]) == pytest.approx(6e-6 + 8e-6)


def test_unread_parameter_is_left_out_and_others_kept():
    lines = [HEADER,
             "X1 a b c vss sg13_lv_nmos w=2u l=0.5u pre_layout=0 trise=1",
             "X2 a b c vss sg13_lv_nmos w=2u l=0.5u pre_layout=0 trise=1",
             ".ends cell"]
    [device] = devices(merge_fingers.merge(lines))
    sizes = params(device)
    assert "pre_layout" not in sizes
    assert sizes["trise"] == "1"
    assert sizes["ng"] == "2"


def test_other_gate_or_length_stays_apart():
    lines = [HEADER,
             "X1 a b c vss sg13_lv_nmos w=2u l=0.5u",
             "X2 a vdd c vss sg13_lv_nmos w=2u l=0.5u",
             "X3 a b c vss sg13_lv_nmos w=2u l=1u",
             ".ends cell"]
    assert len(devices(merge_fingers.merge(lines))) == 3


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    lines = [HEADER,
             "X1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u as=700n ps=4m",
             "X2 a b c vdd sg13_lv_pmos w=4u l=1u",
             "C1 a vss 1.5f",
             "X3 a vss cap_cmim w=9u l=9u",
             ".ends cell"]
    merged = merge_fingers.merge(lines)
    assert len(devices(merged)) == 1
    assert "C1 a vss 1.5f" in merged
    assert "X3 a vss cap_cmim w=9u l=9u" in merged
    assert merged[-1] == ".ends cell"


def test_existing_fingers_are_counted():
    lines = [HEADER,
             "X1 a b c vss sg13_lv_nmos w=8u l=0.5u ng=4",
             "X2 a b c vss sg13_lv_nmos w=2u l=0.5u",
             ".ends cell"]
    [device] = devices(merge_fingers.merge(lines))
    assert params(device)["ng"] == "5"
    assert float(params(device)["w"]) == pytest.approx(10e-6)


# BAD INPUT

@pytest.mark.parametrize("line", [
    "X1 a b c vss sg13_lv_nmos w=2u l=0.5u junk",
    "X1 a b c vss sg13_lv_nmos w=two l=0.5u",
    "X1 a b c vss sg13_lv_nmos l=0.5u",
    "X1 a b c vss sg13_lv_nmos w=2u l=0.5u m=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEADER, line, ".ends cell"])


def test_missing_ends_or_devices_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEADER, "X1 a b c vss sg13_lv_nmos w=2u l=0.5u"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEADER, "C1 a vss 1f", ".ends cell"])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
