import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import bench_cpu  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_benches_at_every_corner_unless_none_bears_on_them():
    found = bench_cpu.benches(os.path.join(CASES, "bench_cpu_config.toml"))
    assert found == [("comp", ("tt", "ss_cold", "ff_hot")), ("seq", ("tt",))]


def test_garbled_configuration_fails():
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.benches(os.path.join(CASES, "bench_cpu_garbled.toml"))


def test_missing_configuration_fails():
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.benches(os.path.join(CASES, "no_such_config.toml"))


def test_child_cpu_is_counted(tmp_path):
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\n"
    code, seconds = bench_cpu.run_alone([sys.executable, "-c", busy], str(tmp_path / "busy.log"))
    assert code == 0
    assert 0.25 < seconds < 2


def test_grandchild_cpu_is_counted(tmp_path):
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\n"
    parent = f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {busy!r}])\n"
    _, seconds = bench_cpu.run_alone([sys.executable, "-c", parent], str(tmp_path / "parent.log"))
    assert seconds > 0.25


def test_exit_code_is_kept(tmp_path):
    code, _ = bench_cpu.run_alone([sys.executable, "-c", "raise SystemExit(3)"], str(tmp_path / "fail.log"))
    assert code == 3


def test_table_sums_and_marks_failures():
    text = bench_cpu.table({("comp", "tt"): (0, 10.4), ("comp", "ss_cold"): (0, 20.0),
                            ("comp", "ff_hot"): (1, 5.0), ("seq", "tt"): (0, 2.0)}).splitlines()
    assert text[2] == "| comp | 10 | 20 | 5 (exit 1) |"
    assert text[3] == "| seq | 2 |  |  |"
    assert text[4] == "| sum | 12 | 20 | 5 |"
