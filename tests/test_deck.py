import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import deck  # noqa: E402


def test_deck_reads_in_relative_includes(tmp_path):
    path = deck.write_deck(str(tmp_path), "convert", "/abs/header.spice", "/abs/cells.spice", deck.RELAXED)
    text = open(path).read()
    assert ".include /abs/header.spice" in text and ".include /abs/cells.spice" in text
    assert ".include cells/demwake.sp" not in text and ".subckt demwake" in text
    assert ".include bench/running.inc" not in text
    assert text.count(deck.RELAXED) == 1
    assert text.index(deck.RELAXED) < text.index(".control")


def test_tight_deck_has_no_relaxed_tolerance(tmp_path):
    path = deck.write_deck(str(tmp_path), "convert", "/abs/header.spice", "/abs/cells.spice", None)
    assert "trtol" not in open(path).read()


def test_first_fallback_deck_halves_chgtol(tmp_path):
    path = deck.write_deck(str(tmp_path), "convert", "/abs/header.spice", "/abs/cells.spice", deck.HALF_CHGTOL)
    text = open(path).read()
    assert ".options trtol=25 chgtol=5e-14" in text and "chgtol=1e-13" not in text


def test_fallback_deck_has_trtol_alone(tmp_path):
    path = deck.write_deck(str(tmp_path), "convert", "/abs/header.spice", "/abs/cells.spice", deck.TRTOL_ONLY)
    text = open(path).read()
    assert ".options trtol=25" in text and "chgtol" not in text


def test_collapse_is_read_from_the_log(tmp_path):
    (tmp_path / "a.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.54e-05\n")
    (tmp_path / "b.log").write_text("Error: unknown subckt: demwake\n")
    assert deck.collapsed(str(tmp_path), "a.log")
    assert not deck.collapsed(str(tmp_path), "b.log")
    assert not deck.collapsed(str(tmp_path), "missing.log")


def test_rerun_only_on_a_collapse(tmp_path, monkeypatch):
    calls = []
    collapsing = set()

    def fake(folder, path, log_name):
        calls.append(log_name)
        if log_name in collapsing:
            (tmp_path / log_name).write_text(message)
            raise deck.blocks.BlockError("ngspice reported an error")
        return ""

    monkeypatch.setattr(deck.blocks, "run_ngspice", fake)
    message = "Timestep too small"
    collapsing = {"convert_relaxed.log"}
    assert deck.run(str(tmp_path), "convert", "/h", "/n") == 1
    assert calls == ["convert_relaxed.log", "convert_half_chgtol.log"]

    calls.clear()
    collapsing = {"convert_relaxed.log", "convert_half_chgtol.log"}
    assert deck.run(str(tmp_path), "convert", "/h", "/n") == 2
    assert calls == ["convert_relaxed.log", "convert_half_chgtol.log", "convert_trtol.log"]

    calls.clear()
    collapsing = {"convert_relaxed.log", "convert_half_chgtol.log", "convert_trtol.log"}
    assert deck.run(str(tmp_path), "convert", "/h", "/n") == 3
    assert calls == ["convert_relaxed.log", "convert_half_chgtol.log", "convert_trtol.log", "convert_tight.log"]

    calls.clear()
    collapsing = {"convert_relaxed.log", "convert_half_chgtol.log", "convert_trtol.log", "convert_tight.log"}
    with pytest.raises(deck.blocks.BlockError):
        deck.run(str(tmp_path), "convert", "/h", "/n")

    calls.clear()
    message = "Error: unknown subckt"
    collapsing = {"convert_relaxed.log"}
    with pytest.raises(deck.blocks.BlockError):
        deck.run(str(tmp_path), "convert", "/h", "/n")
    assert calls == ["convert_relaxed.log"]


def test_main_fails_without_the_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert deck.main(["deck.py", "convert"]) == 1
    assert deck.main(["deck.py", "swing"]) == 1
    assert deck.main(["deck.py", "power"]) == 2


# STABILITY

STABILITY_LOG = """Circuit: OTA1 and OTA2 loop gains
ota1_pm_deg = 75.3545
ota2_pm_deg = 69.1898
No. of Data Rows : 241
ota1_cm_pm_deg = 76.0546
ota2_cm_pm_deg = 81.6499
"""


def test_stability_figures_read_from_the_echoed_lines():
    figures = deck.echoed_figures(STABILITY_LOG, deck.STABILITY_FIGURES)
    assert figures == {"ota1_pm_deg": 75.3545, "ota2_pm_deg": 69.1898, "ota1_cm_pm_deg": 76.0546,
                       "ota2_cm_pm_deg": 81.6499}


def test_a_missing_figure_fails():
    log = STABILITY_LOG.replace("ota2_cm_pm_deg = 81.6499\n", "")
    with pytest.raises(deck.measure.MeasureError, match="ota2_cm_pm_deg"):
        deck.echoed_figures(log, deck.STABILITY_FIGURES)


def test_an_unexpanded_figure_fails():
    log = STABILITY_LOG.replace("ota1_pm_deg = 75.3545", "ota1_pm_deg = $&ota1_pm_deg")
    with pytest.raises(deck.measure.MeasureError, match="not a number"):
        deck.echoed_figures(log, deck.STABILITY_FIGURES)


def test_stability_deck_carries_the_network_sizes(tmp_path):
    path = deck.write_deck(str(tmp_path), "stability", "/abs/header.spice", "/abs/cells.spice", None)
    text = open(path).read()
    assert "{{" not in text
    assert "xcs1ip_0 b1ip a1ip cap_cmim w=35.5u l=35.5u" in text
