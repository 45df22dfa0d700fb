#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "demwake_seq.sv")
BENCH = os.path.join(ROOT, "bench", "seq", "seq_tb.sv")
SEEDS = (1, 2, 3, 4)
CYCLES = 5000
SHOWN = 10                  # mismatch lines repeated for each seed

COVERAGE_BINS = (
    "wakes_to_valid",
    "releases_taking_near_edge",
    "releases_missing_near_edge",
    "en_pulses_mid_wake",
    "resets_during_wake",
    "stops_on_rising_edge",
    "stops_on_falling_edge",
    "releases_while_stopped",
)

MISMATCH = re.compile(r"mismatch at \d+\.\d{3} ns after [a-z_ -]+: "
                      r"pd=[01xz] rst=[01xz] valid=[01xz], expected .+")
COVERAGE = re.compile(r"coverage ([a-z_]+) (\d+)")
UNCOVERED = re.compile(r"uncovered ([a-z_]+)")
END = re.compile(r"end seed=(\d+) cycles=(\d+) compares=(\d+) failures=(\d+)")


class BenchError(Exception):
    pass


# TOOLS

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq")
    os.makedirs(folder, exist_ok=True)
    return folder


def run_tool(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error.strerror}")
    with open(log_path, "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        tail = "\n".join(result.stderr.strip().splitlines()[-5:])
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode} ({log_path})\n{tail}")
    return result.stdout


def compile_bench(sources, top, image):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    iverilog = os.environ.get("IVERILOG", "iverilog")
    run_tool([iverilog, "-g2012", "-Wall", "-s", top, "-o", image, *sources], image + ".log")


def simulate(image, plusargs, log_path):
    vvp = os.environ.get("VVP", "vvp")
    return run_tool([vvp, "-n", image, *plusargs], log_path)


# RUN OUTPUT

def parse_run(text, seed, cycles):
    """Failures, compares, coverage and mismatch lines of one seed's run."""
    mismatches = []
    uncovered = []
    coverage = {}
    end = None
    for number, line in enumerate(text.splitlines(), start=1):
        if end is not None:
            raise BenchError(f"line {number} follows the end marker: {line!r}")
        if MISMATCH.fullmatch(line):
            mismatches.append(line)
        elif match := COVERAGE.fullmatch(line):
            if match.group(1) in coverage:
                raise BenchError(f"line {number} repeats bin {match.group(1)}")
            coverage[match.group(1)] = int(match.group(2))
        elif match := UNCOVERED.fullmatch(line):
            uncovered.append(match.group(1))
        elif match := END.fullmatch(line):
            end = match
        else:
            raise BenchError(f"line {number} not understood: {line!r}")

    if end is None:
        raise BenchError(f"seed {seed}: no end marker, the run stopped early")
    run_seed, run_cycles, compares, failures = (int(group) for group in end.groups())
    if (run_seed, run_cycles) != (seed, cycles):
        raise BenchError(f"seed {seed}: the run reports seed {run_seed} and {run_cycles} cycles")
    if compares == 0:
        raise BenchError(f"seed {seed}: nothing was compared")
    if sorted(coverage) != sorted(COVERAGE_BINS):
        raise BenchError(f"seed {seed}: coverage bins {', '.join(sorted(coverage))}")
    if sorted(uncovered) != sorted(name for name, count in coverage.items() if count == 0):
        raise BenchError(f"seed {seed}: the uncovered bins disagree with their counts")
    if failures != len(mismatches) + len(uncovered):
        raise BenchError(f"seed {seed}: {failures} failures reported, "
                         f"{len(mismatches)} mismatch and {len(uncovered)} uncovered lines")
    return {"failures": failures, "compares": compares, "coverage": coverage,
            "mismatches": mismatches, "uncovered": uncovered}


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking sequencer bench in Icarus, one run per seed.")
    parser.add_argument("rtl", nargs="?", default=RTL, help="sequencer RTL (default: rtl/demwake_seq.sv)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    arguments = parser.parse_args(argv)

    folder = work_folder()
    image = os.path.join(folder, "seq_tb.vvp")
    total = 0
    try:
        compile_bench([BENCH, os.path.abspath(arguments.rtl)], "seq_tb", image)
        for seed in arguments.seeds:
            log_path = os.path.join(folder, f"seq_seed{seed}.log")
            text = simulate(image, [f"+seed={seed}", f"+cycles={CYCLES}"], log_path)
            run = parse_run(text, seed, CYCLES)
            total += run["failures"]
            print(f"seed {seed}: {run['compares']} compares over {CYCLES} cycles, {run['failures']} failures")
            for line in run["mismatches"][:SHOWN]:
                print(f"  {line}")
            for name in run["uncovered"]:
                print(f"  no case of {name}")
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
