#!/usr/bin/env python3
import argparse
import os
import re
import sys

from seq_bench import RTL, ROOT, BenchError, compile_bench, simulate, work_folder

BENCH = os.path.join(ROOT, "bench", "seq", "seq_reset_tb.sv")
CHECKED = 36                # 4 cases, 3 outputs, 3 points

UNKNOWN = re.compile(r"unknown (pd|rst|valid) of case \d [a-z_ ]+ at \d+\.\d{3} ns: [xz]")
END = re.compile(r"end checked=(\d+) unknown=(\d+)")


def parse_run(text):
    """Count of unknown outputs in a reset run, checked against its own end marker."""
    lines = []
    end = None
    for number, line in enumerate(text.splitlines(), start=1):
        if end is not None:
            raise BenchError(f"line {number} follows the end marker: {line!r}")
        if UNKNOWN.fullmatch(line):
            lines.append(line)
        elif match := END.fullmatch(line):
            end = match
        else:
            raise BenchError(f"line {number} not understood: {line!r}")

    if end is None:
        raise BenchError("no end marker, the run stopped early")
    checked, unknown = (int(group) for group in end.groups())
    if checked != CHECKED:
        raise BenchError(f"{checked} outputs checked, expected {CHECKED}")
    if unknown != len(lines):
        raise BenchError(f"{unknown} unknown outputs reported, {len(lines)} lines")
    return unknown, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Unknown sequencer outputs after power-on reset, in Icarus.")
    parser.add_argument("rtl", nargs="?", default=RTL, help="sequencer RTL (default: rtl/demwake_seq.sv)")
    arguments = parser.parse_args(argv)

    folder = work_folder()
    image = os.path.join(folder, "seq_reset_tb.vvp")
    try:
        compile_bench([BENCH, os.path.abspath(arguments.rtl)], "seq_reset_tb", image)
        text = simulate(image, [], os.path.join(folder, "seq_reset.log"))
        unknown, lines = parse_run(text)
    except BenchError as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(f"  {line}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
