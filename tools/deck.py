#!/usr/bin/env python3
"""A whole-circuit deck run as a command bench, at a relaxed time-step tolerance.

The deck runs at trtol = 25 (ngspice's default is 7), and again at the default where the relaxed
run's time step collapses ("Timestep too small"); the figure tolerance_reruns says so. Checked once
against the tight run, on convert at tt with mismatch sample 2 (seed 2), run standalone:

- trtol = 25 took 89,373 time points and 496 s of CPU against 123,111 and 663 s. The mean error and
  the loop-equation checks were the same. Sampled x1 and x2 stayed within 0.38 mV and 9.6 mV of the
  tight run's until a decision near the threshold flipped at cycle 117, after which the trajectories
  parted (30 of the 256 bits differ).
- trtol = 30 collapsed at 45.4 us in that sample, which is why 25 is used and why the fallback exists.
- The swing deck runs here too. Against the tight swing bench of the same CI run (2026-12-24), the
  relaxed runs that the agreement command made read a sampled OTA1 peak of 0.281, 0.292 and 0.303
  at tt, ss_cold and ff_hot against 0.256, 0.290 and 0.294, with no equation miss in either. The
  trajectories part after a flipped decision, as they did for convert; the tight run's own tt peak
  had moved from 0.288 to 0.256 when the summer's operating point changed.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import measure  # noqa: E402

RELAXED = ".options trtol=25"
COLLAPSE = "Timestep too small"


def expand(lines):
    """Lines with each relative .include read in from the project's root."""
    for line in lines:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and not os.path.isabs(found.group(1)):
            with open(os.path.join(ROOT, found.group(1))) as included:
                yield from expand(included.read().splitlines())
        else:
            yield line


def write_deck(folder, bench, header, netlist, relaxed):
    """bench/<bench>.sp with the corner's header and netlist, its includes read in."""
    with open(os.path.join(ROOT, "bench", f"{bench}.sp")) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    if relaxed:
        lines.append(RELAXED)
    lines += list(expand(body))
    path = os.path.join(folder, f"{bench}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def collapsed(folder, log_name):
    path = os.path.join(folder, log_name)
    if not os.path.isfile(path):
        return False
    with open(path) as handle:
        return COLLAPSE in handle.read()


def run(folder, bench, header, netlist):
    """Run the deck relaxed, and tight where the relaxed run's step collapsed; returns the reruns."""
    deck = write_deck(folder, bench, header, netlist, relaxed=True)
    try:
        blocks.run_ngspice(folder, deck, f"{bench}_relaxed.log")
        return 0
    except blocks.BlockError:
        if not collapsed(folder, f"{bench}_relaxed.log"):
            raise
    print(f"{bench}: the time step collapsed at {RELAXED.split()[1]}, so the deck runs again at ngspice's default",
          file=sys.stderr)
    partial = os.path.join(folder, f"{bench}.txt")
    if os.path.isfile(partial):
        os.remove(partial)
    deck = write_deck(folder, bench, header, netlist, relaxed=False)
    blocks.run_ngspice(folder, deck, f"{bench}_tight.log")
    return 1


def main(argv):
    if len(argv) != 2 or argv[1] not in ("convert", "swing"):
        print("usage: tools/deck.py convert|swing", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = blocks.environment("SIGNOFF_DIR")
        netlist = blocks.environment("SIGNOFF_NETLIST")
        reruns = run(folder, bench, blocks.environment("SIGNOFF_HEADER"), netlist)
        figures, names = measure.BENCHES[bench]
        wave = measure.read_waveforms(os.path.join(folder, f"{bench}.txt"), names)
        results = figures(wave, measure.resonator_gain(netlist))
    except (blocks.BlockError, measure.MeasureError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    results["tolerance_reruns"] = float(reruns)
    return measure.print_figures(bench, results)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
