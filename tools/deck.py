#!/usr/bin/env python3
"""A deck run as a command bench: the whole-circuit decks at relaxed time-step tolerances, and the
stability deck with the switch network's sizes put in.

The deck runs at the tolerances of bench/relaxed.inc, trtol = 25 (ngspice's default is 7) and
chgtol = 1e-13 (default 1e-14). Where the time step collapses ("Timestep too small") it runs again at
trtol = 25 and chgtol = 5e-14, then at trtol = 25 alone, and where that collapses too, at the
defaults; the figure tolerance_reruns counts the reruns. chgtol is the charge below which a capacitor's
truncation error is judged against chgtol instead of its own charge, so it relaxes the step on the
clock buffers, the chop clock, the comparator and the switches' gates, and leaves it on the integrating
capacitors, which hold picocoulombs.

Each was checked once against the tighter run at tt:
- trtol = 25 against 7, on convert with mismatch sample 2, before the chopper and with OTA1 extracted:
  496 s of CPU against 663 s, the same mean error and loop-equation checks. Sampled x1 and x2 stayed
  within 0.38 mV and 9.6 mV of the tight run's until a decision near the threshold flipped at cycle 117,
  after which the trajectories parted.
  trtol = 30 collapsed at 45.4 us in that sample, which is why 25 is used and why the fallback exists.
- chgtol = 1e-13 on top of trtol = 25, on the chopped circuit with OTA1's schematic: convert 337 s
  against 666 s, mean error 0 in both, no equation miss; swing 344 s against 668 s, sampled OTA1 peak
  0.2848 against 0.2844, OTA2 peak 0.255 against 0.260, no equation miss.
- reltol = 1e-3 instead was refused: swing's OTA1 peak rose to 0.53 and 12 decisions broke the
  quantizer equation.
- The loop deck at trtol = 25 and chgtol = 1e-13 collapsed at 7.1 us at ss_cold (OTA1 extracted), where
  trtol = 25 alone ran through with no miss. The loop and chopper decks therefore run here as well, so
  that such a run is made again.
- With the power-down rails in the switch network, the convert, swing and loop decks collapsed at ff_hot
  at both relaxed settings' first step and reran at the defaults, which took 2,700 s more CPU in one CI
  run. trtol = 25 alone became the first fallback then, as it was checked against the defaults above.
- Convert at ff_hot then still collapsed at the relaxed tolerances, at 19.231 us, in the fall of p1 where
  the comparator decides, and ran again at trtol = 25 alone. At trtol = 25 and chgtol = 5e-14 the same deck
  ran through in 591 s of CPU, with the same figures as the run at trtol = 25 alone (mean error 0, no
  equation miss), so that setting now comes between the two.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
import demwake  # noqa: E402
import netlist as netlist_reader  # noqa: E402
import noise  # noqa: E402


def relaxed_options():
    """The .options line of bench/relaxed.inc, which the decks that run on their own include."""
    with open(os.path.join(ROOT, "bench", "relaxed.inc")) as handle:
        return next(line.strip() for line in handle if line.lower().startswith(".options"))


RELAXED = relaxed_options()
HALF_CHGTOL = ".options trtol=25 chgtol=5e-14"
TRTOL_ONLY = ".options trtol=25"
SETTINGS = (("relaxed", RELAXED), ("half_chgtol", HALF_CHGTOL), ("trtol", TRTOL_ONLY), ("tight", None))
COLLAPSE = "Timestep too small"
DECKS = ("convert", "swing", "loop", "chopper")

# The stability bench rebuilds the integrators around each OTA with the switch network's sizes, and is an
# AC run, so it runs once at the configuration's own tolerances.
STABILITY_FIGURES = ("ota1_pm_deg", "ota2_pm_deg", "ota1_cm_pm_deg", "ota2_cm_pm_deg")
ECHOED = re.compile(r"^(\w+) = (\S+)\s*$")


def expand(lines):
    """Lines with each relative .include read in from the project's root."""
    for line in lines:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and not os.path.isabs(found.group(1)):
            with open(os.path.join(ROOT, found.group(1))) as included:
                yield from expand(included.read().splitlines())
        else:
            yield line


def write_deck(folder, bench, header, netlist, options):
    """bench/<bench>.sp with the corner's header and netlist, its includes read in, and an .options line."""
    with open(os.path.join(ROOT, "bench", f"{bench}.sp")) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    if options:
        lines.append(options)
    try:
        lines += list(netlist_reader.sized_lines(expand(body), blocks.SWNET))
    except netlist_reader.NetlistError as error:
        raise blocks.BlockError(str(error))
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
    """Run the deck at each setting in turn until one runs through; returns the reruns."""
    for reruns, (name, options) in enumerate(SETTINGS):
        if reruns:
            print(f"{bench}: the time step collapsed at {SETTINGS[reruns - 1][0]} tolerances, so the deck "
                  f"runs again at {name} ones", file=sys.stderr)
            partial = os.path.join(folder, f"{bench}.txt")
            if os.path.isfile(partial):
                os.remove(partial)
        deck = write_deck(folder, bench, header, netlist, options)
        log_name = f"{bench}_{name}.log"
        try:
            blocks.run_ngspice(folder, deck, log_name)
            return reruns
        except blocks.BlockError:
            if options is None or not collapsed(folder, log_name):
                raise


def echoed_figures(log, required):
    """Figures that a deck's control block echoed as 'name = number', with every required name present."""
    figures = {}
    for line in log.splitlines():
        found = ECHOED.match(line.strip())
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise measure.MeasureError(f"{found.group(1)} is not a number: {found.group(2)}")
    missing = [name for name in required if name not in figures]
    if missing:
        raise measure.MeasureError(f"the log has no {', '.join(missing)}")
    return figures


def stability(folder, header, netlist):
    deck = write_deck(folder, "stability", header, netlist, None)
    log = blocks.run_ngspice(folder, deck, "stability.log")
    results = echoed_figures(log, STABILITY_FIGURES)
    fs = demwake.Loop().fs
    frequency, density = blocks.read_noise(os.path.join(folder, "ota1_noise.txt"), "inoise_spectrum", fs)
    results.update(noise.figures(frequency, density, fs))
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog=os.path.basename(argv[0]))
    parser.add_argument("bench", choices=DECKS + ("stability",))
    parser.add_argument("--cycles", type=measure.cycle_count, help="counted decisions")
    try:
        args = parser.parse_args(argv[1:])
    except SystemExit as error:
        return error.code
    bench = args.bench
    options = {} if args.cycles is None else {"cycles": args.cycles}
    try:
        folder = blocks.environment("SIGNOFF_DIR")
        netlist = blocks.environment("SIGNOFF_NETLIST")
        if bench == "stability":
            return measure.print_figures(bench, stability(folder, blocks.environment("SIGNOFF_HEADER"), netlist))
        reruns = run(folder, bench, blocks.environment("SIGNOFF_HEADER"), netlist)
        figures, names = measure.BENCHES[bench]
        wave = measure.read_waveforms(os.path.join(folder, f"{bench}.txt"), names)
        results = figures(wave, measure.resonator_gain(netlist), **options)
    except (blocks.BlockError, measure.MeasureError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    results["tolerance_reruns"] = float(reruns)
    return measure.print_figures(bench, results)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
