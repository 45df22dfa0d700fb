import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402


def bench_folders(tmp_path, *names):
    folders = []
    for name in names:
        folder = tmp_path / "spec" / name / "tt"
        folder.mkdir(parents=True)
        folders.append(folder)
    return folders


def write_deck(folder, netlist_text, body="tran 1n 1u\n"):
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "run.sp").write_text("title\n.include cells.spice\n" + body)
    return str(folder / "run.sp")


def test_digest_reads_includes_and_skips_comments(tmp_path):
    first, second, third = bench_folders(tmp_path, "swing", "agreement", "other")
    a = write_deck(first, "* The cells of bench swing\n.subckt a\n.ends\n")
    b = write_deck(second, "* The cells of bench agreement\n.subckt a\n.ends\n")
    c = write_deck(third, "* The cells of bench other\n.subckt b\n.ends\n")
    assert blocks.deck_digest(a) == blocks.deck_digest(b)
    assert blocks.deck_digest(a) != blocks.deck_digest(c)
    write_deck(third, "* The cells of bench other\n.subckt a\n.ends\n", body="tran 1n 2u\n")
    assert blocks.deck_digest(a) != blocks.deck_digest(c)


def test_the_second_bench_takes_the_first_run(tmp_path, monkeypatch):
    first, second = bench_folders(tmp_path, "swing", "agreement")
    calls = []

    def make(folder):
        def run():
            calls.append(folder)
            (folder / "swing.txt").write_text(f"waveforms of {folder.parent.name}\n")
            return 3
        return run

    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    assert blocks.shared(str(first), "d" * 64, make(first)) == 3
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    assert blocks.shared(str(second), "d" * 64, make(second)) == 3
    assert calls == [first]
    assert (second / "swing.txt").read_text() == "waveforms of swing\n"
    assert blocks.shared(str(second), "e" * 64, make(second)) == 3
    assert calls == [first, second]


def test_a_failure_is_shared_with_its_log(tmp_path, monkeypatch):
    first, second = bench_folders(tmp_path, "swing", "agreement")
    calls = []

    def make(folder):
        def run():
            calls.append(folder)
            (folder / "swing_relaxed.log").write_text("Timestep too small\n")
            raise blocks.BlockError("ngspice reported 'Timestep too small'")
        return run

    for folder in (first, second):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        with pytest.raises(blocks.BlockError, match="Timestep too small"):
            blocks.shared(str(folder), "f" * 64, make(folder))
    assert calls == [first]
    assert (second / "swing_relaxed.log").read_text() == "Timestep too small\n"


def test_nothing_is_shared_outside_a_signoff_folder(tmp_path, monkeypatch):
    first, second = bench_folders(tmp_path, "swing", "agreement")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    calls = []
    for folder in (first, second):
        blocks.shared(str(folder), "a" * 64, lambda: calls.append(1))
    assert len(calls) == 2
    assert not (tmp_path / "spec" / blocks.SHARED).exists()
