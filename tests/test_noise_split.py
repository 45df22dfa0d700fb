import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import noise_split  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FS = 5.12e6
PAIR = "n.xo1i.xinp.nsg13_lv_pmos"
RESISTOR = "r.xci1ip.r1"


# A raw file as ngspice writes it with a summary count: each device's total, its generators, and the
# total output noise. The pair carries 3e-8 V/rtHz and a resistor 1e-8, so they share 90% and 10%.
VECTORS = ["frequency", "inoise_spectrum", f"onoise_{PAIR}", f"onoise_{PAIR}_flicker", f"onoise_{PAIR}_flicker",
           f"onoise_{PAIR}_idid", f"onoise_{RESISTOR}", f"onoise_{RESISTOR}_1overf", f"onoise_{RESISTOR}_thermal",
           "onoise_spectrum"]
ROW = ["1.000000000000000e-06", "3.000000000000000e-08", "0.000000000000000e+00", "0.000000000000000e+00",
       "3.000000000000000e-08", "1.000000000000000e-08", "0.000000000000000e+00", "1.000000000000000e-08",
       "3.162277660168379e-08"]


def write_raw(path, vectors=VECTORS, points=3, garble=False, cut=False):
    """A case of ngspice's ASCII raw file; garble spoils one number, cut drops the last point's values."""
    lines = ["Title: two sources", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point, frequency in enumerate((1e3, 1e6, 1e9)[:points]):
        values = [f"{frequency:.15e}"] + ROW[:len(vectors) - 1]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    if garble:
        lines[lines.index("\t1.000000000000000e-08")] = "\t1.0000000x0000000e-08"
    if cut:
        lines = lines[:-4]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def two_sources(tmp_path):
    return noise_split.device_densities(*noise_split.read_raw(write_raw(tmp_path / "two.raw")))


def flat_own(density=1e-18):
    return np.array([20.0, 1e6, FS]), np.full(3, density)


def test_device_totals_are_read_and_generators_left_out(tmp_path):
    frequency, total, densities = two_sources(tmp_path)
    assert list(frequency) == [1e3, 1e6, 1e9]
    assert sorted(densities) == [PAIR, RESISTOR]
    assert densities[PAIR] == pytest.approx(np.full(3, 9e-16))
    assert densities[RESISTOR] == pytest.approx(np.full(3, 1e-16))
    assert noise_split.check_sum(frequency, total, densities) < 1e-9


def test_a_missing_device_fails_the_sum(tmp_path):
    frequency, total, densities = two_sources(tmp_path)
    del densities[RESISTOR]
    with pytest.raises(noise_split.SplitError, match="add up to 90.0%"):
        noise_split.check_sum(frequency, total, densities)


def test_two_sources_share_the_images_as_their_densities(tmp_path):
    frequency, total, densities = two_sources(tmp_path)
    result = noise_split.split(frequency, total, densities, flat_own(), 2.0, FS)
    pair = result["groups"]["input pair"][1]
    rest = result["groups"]["anything else"][1]
    assert pair / (pair + rest) == pytest.approx(0.9)

    # a flat density folds from 195 images on either side, divided by the noise gain squared
    grid = np.geomspace(20, FS / 2, 400)
    top = grid[grid <= 20e3][-1]
    assert pair == pytest.approx(9e-16 / 4 * 390 * (top - 20) * 1e12, rel=1e-9)
    assert result["own"] == pytest.approx(1e-18 * (top - 20) * 1e12, rel=1e-9)
    assert np.sqrt(pair + rest + result["own"]) == pytest.approx(result["model_uv"], rel=1e-9)
    noise_split.check_folding(result)


def test_table_gives_the_groups_the_own_noise_and_the_check(tmp_path):
    frequency, total, densities = two_sources(tmp_path)
    result = noise_split.split(frequency, total, densities, flat_own(), 2.0, FS, printed_uv=44.0)
    text = noise_split.table(result, 0.0)
    assert "| input pair | 1 | 41.64 | 90.0% |" in text
    assert "| anything else | 1 | 13.88 | 10.0% |" in text
    assert "| NMOS mirrors |" not in text
    assert f"| {noise_split.OWN} | | 0.14 |" in text
    assert "| xo1i.xinp | input pair |" in text
    assert "printed ota1_inband_uv = 44 uV" in text


@pytest.mark.parametrize("device, group", [
    ("n.xo1i.xinp.nsg13_lv_pmos", "input pair"),
    ("n.xo1i.xmn.nsg13_lv_nmos", "NMOS mirrors"),
    ("n.xo1i.xsrcp.nsg13_lv_pmos", "PMOS output sources"),
    ("n.xo1i.xcasnn.nsg13_lv_nmos", "NMOS cascodes"),
    ("n.xo1i.xcaspp.nsg13_lv_pmos", "PMOS cascodes"),
    ("n.xo1i.xtail.nsg13_lv_pmos", "tail"),
    ("n.xo1i.xchxn.nsg13_lv_nmos", "gate chopper switches"),
    ("n.xo1i.xchmxp.nsg13_lv_nmos", "NMOS chopper switches"),
    ("n.xo1i.xchsn.nsg13_lv_pmos", "PMOS chopper switches"),
    ("n.xo1i.xrbnp.nsg13_lv_pmos", "CMFB"),
    ("n.xo1i.xrefsrc.nsg13_lv_pmos", "CMFB"),
    ("n.xo1i.xprn.nsg13_lv_nmos", "CMFB"),
    ("r.xo1i.xcsp.r1", "CMFB"),
    ("r.xo1i.xch.r1", noise_split.INSIDE_REST),
    ("n.xo1i.xm12.nsg13_lv_pmos", noise_split.INSIDE_REST),
    ("n.xhi1ip.nsg13_lv_pmos", "Cs1's switches in p2"),
    ("n.xr1in.nsg13_lv_nmos", "Cs1's switches in p2"),
    ("n.xf1inp.nsg13_lv_pmos", "OTA2's sampling and summer switches"),
    ("n.xx1ipn.nsg13_lv_nmos", "x1 reset switches"),
    ("n.xbias.xm3.nsg13_lv_nmos", "bias block"),
    ("n.xo1n.xinp.nsg13_lv_pmos", "anything else"),
    ("rl", "anything else"),
])
def test_devices_are_grouped_by_name(device, group):
    assert noise_split.group_of(device) == group


def test_split_deck_keeps_ota1_alone_with_a_summary():
    deck = "title\n.include h\n.include n\nr1 a 0 1k\n.control\nset num_threads=1\n" \
           "noise v(x1ip,x1in) vd1ip dec 20 20 1e9\nsetplot previous\nnoise v(x2ip,x2in) vd2ip dec 20 20 1e9\n" \
           ".endc\n.end\n"
    text = noise_split.split_deck(deck)
    assert "noise v(x1ip,x1in) vd1ip dec 20 20 1e9 1\n" in text
    assert "x2ip" not in text
    assert "r1 a 0 1k" in text
    assert noise_split.includes(deck) == ("h", "n")
    with pytest.raises(noise_split.SplitError, match="no single noise analysis"):
        noise_split.split_deck(deck.replace("x1ip", "x3ip"))


@pytest.mark.parametrize("spoil, message", [
    ({"cut": True}, "garbled or cut short"),
    ({"garble": True}, "garbled or cut short"),
])
def test_a_bad_raw_file_fails(tmp_path, spoil, message):
    with pytest.raises(noise_split.SplitError, match=message):
        noise_split.read_raw(write_raw(tmp_path / "bad.raw", **spoil))


@pytest.mark.parametrize("case, message", [
    ("model_noise_short.txt", "not an ngspice raw file"),
    ("missing.raw", "No such file"),
])
def test_a_file_that_is_no_raw_file_fails(case, message):
    with pytest.raises(noise_split.SplitError, match=message):
        noise_split.read_raw(os.path.join(CASES, case))


def test_a_missing_total_fails(tmp_path):
    path = write_raw(tmp_path / "no_total.raw", vectors=VECTORS[:-1])
    with pytest.raises(noise_split.SplitError, match="no onoise_spectrum column"):
        noise_split.device_densities(*noise_split.read_raw(path))


def test_a_folder_without_the_model_run_fails(tmp_path, capsys):
    assert noise_split.main(["noise_split.py", str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no noise.sp" in capsys.readouterr().err
