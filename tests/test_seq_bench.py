import os
import shutil
import stat
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seq_bench  # noqa: E402
import seq_reset  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
FAULT = os.path.join(HERE, "faults", "seq_sync_clear.patch")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, text
    return int(lines[0].split(" = ")[1])


def patched_rtl(folder, *edits):
    with open(seq_bench.RTL) as handle:
        text = handle.read()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = folder / "demwake_seq.sv"
    path.write_text(text)
    return str(path)


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("IVERILOG", raising=False)
    monkeypatch.delenv("VVP", raising=False)
    return tmp_path


def fake_vvp(folder, case):
    """A vvp that prints a stored run, under the seed that it is given."""
    path = folder / "vvp"
    path.write_text("#!/bin/sh\n"
                    "seed=${3#+seed=}\n"
                    f"sed \"s/^end seed=1 /end seed=$seed /\" '{os.path.join(CASES, case)}'\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


# BENCH OUTPUT

def test_passing_run_has_no_failures():
    run = seq_bench.parse_run(read_case("seq_bench_pass.log"), seed=1, cycles=5000)
    assert run["failures"] == 0
    assert run["compares"] == 10031
    assert run["coverage"]["stops_on_rising_edge"] == 6


def test_mismatch_and_empty_bin_both_count():
    run = seq_bench.parse_run(read_case("seq_bench_two_failures.log"), seed=1, cycles=5000)
    assert run["failures"] == 2
    assert len(run["mismatches"]) == 1
    assert run["uncovered"] == ["resets_during_wake"]


def test_failure_total_must_match_the_lines():
    text = read_case("seq_bench_two_failures.log").replace("failures=2", "failures=1")
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_run(text, seed=1, cycles=5000)


def test_empty_bin_must_be_listed():
    text = read_case("seq_bench_pass.log").replace("stops_on_rising_edge 6", "stops_on_rising_edge 0")
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_run(text, seed=1, cycles=5000)


def test_run_of_another_seed_is_refused():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_run(read_case("seq_bench_pass.log"), seed=2, cycles=5000)


@pytest.mark.parametrize("case", ["seq_bench_truncated.log", "seq_bench_garbled.log"])
def test_cut_or_garbled_run_fails(case):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_run(read_case(case), seed=1, cycles=5000)


def test_empty_run_fails():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_run("", seed=1, cycles=5000)


# BENCH ON THE RTL

def test_real_rtl_passes(work, capsys):
    assert seq_bench.main(["--seeds", "1"]) == 0
    assert figure(capsys.readouterr().out, "failures") == 0


def test_planted_sync_clear_is_caught(work, capsys):
    tree = work / "tree"
    (tree / "rtl").mkdir(parents=True)
    shutil.copy(seq_bench.RTL, tree / "rtl")
    subprocess.run(["patch", "-p1", "-i", FAULT], cwd=tree, check=True, capture_output=True)
    assert seq_bench.main([str(tree / "rtl" / "demwake_seq.sv"), "--seeds", "1"]) == 0
    assert figure(capsys.readouterr().out, "failures") > 0


# A release one edge early or late, a counter one cycle long and a sequencer deaf to rst_n
ONE_FLOP = [("pd          <= !enable_sync;", "pd          <= 1'b0;")]
THREE_FLOPS = [
    ("  logic             enable_sync;", "  logic             enable_sync;\n  logic             enable_late;"),
    ("      enable_sync <= 1'b0;\n", "      enable_sync <= 1'b0;\n      enable_late <= 1'b0;\n"),
    ("      pd          <= !enable_sync;", "      enable_late <= enable_sync;\n      pd          <= !enable_late;"),
]
LONG_RESET = [("parameter int RESET_CYCLES = 12", "parameter int RESET_CYCLES = 13")]
DEAF = [("assign awake_n = rst_n & en;", "assign awake_n = en;")]


@pytest.mark.parametrize("edits", [ONE_FLOP, THREE_FLOPS, LONG_RESET, DEAF],
                         ids=["one_flop", "three_flops", "long_reset", "deaf_to_rst_n"])
def test_wrong_sequence_is_caught(work, capsys, edits):
    assert seq_bench.main([patched_rtl(work, *edits), "--seeds", "1"]) == 0
    assert figure(capsys.readouterr().out, "failures") > 0


def test_missing_iverilog_fails(work, monkeypatch, capsys):
    monkeypatch.setenv("IVERILOG", str(work / "no_iverilog"))
    assert seq_bench.main(["--seeds", "1"]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_failing_vvp_fails(work, monkeypatch, capsys):
    monkeypatch.setenv("VVP", "false")
    assert seq_bench.main(["--seeds", "1"]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_failures_add_up_over_seeds(work, monkeypatch, capsys):
    monkeypatch.setenv("VVP", fake_vvp(work, "seq_bench_two_failures.log"))
    assert seq_bench.main(["--seeds", "1", "2", "3"]) == 0
    assert figure(capsys.readouterr().out, "failures") == 6


def test_run_without_end_marker_fails(work, monkeypatch, capsys):
    monkeypatch.setenv("VVP", fake_vvp(work, "seq_bench_truncated.log"))
    assert seq_bench.main(["--seeds", "1"]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_missing_rtl_fails(work, capsys):
    assert seq_bench.main([str(work / "nothing.sv"), "--seeds", "1"]) != 0
    assert "failures =" not in capsys.readouterr().out


# RESET TEST

def test_reset_output_counts_unknowns():
    unknown, lines = seq_reset.parse_run(read_case("seq_reset_two_unknown.log"))
    assert unknown == 2
    assert len(lines) == 2


@pytest.mark.parametrize("case", ["seq_reset_truncated.log", "seq_reset_garbled.log"])
def test_reset_cut_or_garbled_run_fails(case):
    with pytest.raises(seq_bench.BenchError):
        seq_reset.parse_run(read_case(case))


def test_reset_of_real_rtl_leaves_nothing_unknown(work, capsys):
    assert seq_reset.main([]) == 0
    assert figure(capsys.readouterr().out, "unknown_outputs") == 0


def test_valid_left_out_of_reset_is_counted(work, capsys):
    # valid stays X at all three checks with en low, and until it rises with en high: 3 + 2 + 3 + 2
    rtl = patched_rtl(work, ("      valid <= 1'b0;\n", ""))
    assert seq_reset.main([rtl]) == 0
    assert figure(capsys.readouterr().out, "unknown_outputs") == 10


def test_reset_with_missing_vvp_fails(work, monkeypatch, capsys):
    monkeypatch.setenv("VVP", str(work / "no_vvp"))
    assert seq_reset.main([]) != 0
    assert "unknown_outputs =" not in capsys.readouterr().out
