#!/usr/bin/env python3
"""The datasheet's plots, drawn from the files that the runs leave behind (make plots, outside CI).

Each reads a run at tt: by default the folders that signoff sim leaves, or with --run the folder of a
whole signoff run.

model-spectrum.png   the model's bitstream at tt (make model)
model-sndr-level.png the model's SNDR against input level at tt (make sweep, doc/sweep.csv)
ota1-sampled.png     OTA1's output sampled at the fall of p1 in the swing run at tt, transistors and the
                     model's replay (signoff sim signoff/demwake.toml swing --corner tt)
wake.png             the wake-up at tt: bias current, both common modes and valid
                     (signoff sim signoff/demwake.toml wake --corner tt)
"""
import argparse
import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import spectrum  # noqa: E402

SIM = os.path.join(ROOT, "build", "signoff")
RUN = None                     # a whole signoff run's folder, such as build/signoff/demwake, when given
FS = 5.12e6
BAND = 20e3
SIZE = (6.4, 3.6)


def run_file(bench, name, corner="tt"):
    if RUN:
        path = os.path.join(RUN, "spec", bench, corner, name)
    else:
        path = os.path.join(SIM, f"demwake.sim.{bench}", "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise SystemExit(f"plots: {path} is missing; run the bench named in tools/plots.py first")
    return path


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def model_spectrum():
    bits = spectrum.read_sequence(run_file("model", "bitstream.txt"))
    frequency, power = spectrum.power_spectrum(bits, FS)
    sndr = spectrum.sndr_db(bits, FS, 1e3, BAND)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axes.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(FS / bits.size, FS / 2)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dB of Vref squared)")
    axes.set_title(f"Model at tt, -6 dBFS 1 kHz, {bits.size} samples, 7-term Blackman-Harris window,\n"
                   f"SNDR {sndr:.1f} dB in 20 kHz", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "model-spectrum.png")


def sndr_level():
    path = os.path.join(ROOT, "doc", "sweep.csv")
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"comparator offset ([0-9.]+) mV", text)
    if not found:
        raise SystemExit(f"{path}: no comparator offset in its header")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["sndr_db"] and not row["note"]]
    figure, axes = plt.subplots(figsize=SIZE)
    for sign, style in (("+", "o-"), ("-", "s--")):
        level = [float(row["level_dbfs"]) for row in rows if row["offset"] == sign]
        value = [float(row["sndr_db"]) for row in rows if row["offset"] == sign]
        axes.plot(level, value, style, markersize=3, linewidth=0.8, label=f"comparator offset {sign}{found.group(1)} mV")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title("Model at tt, 1 kHz tone, levels inside the fitted range (doc/sweep.csv)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(figure, "model-sndr-level.png")


def ota1_sampled():
    data = np.loadtxt(run_file("swing", "agreement.txt"))
    n, x1, model = data[:, 0], data[:, 3], data[:, 4]
    error = spectrum.abs_error_pct(np.sqrt(np.mean(model ** 2)), np.sqrt(np.mean(x1 ** 2)))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(n, x1, ".-", markersize=3, linewidth=0.6, label="transistors (OTA1 extracted)")
    top.plot(n, model, ".--", markersize=3, linewidth=0.6, label="model replaying u[n] and v[n]")
    top.set_ylabel("x1 at the fall of p1 (Vref)")
    top.set_ylim(-0.45, 0.45)
    top.set_title(f"Agreement run at tt, -3 dBFS 20 kHz: rms differs by {error:.2f}%", fontsize=10)
    top.legend(fontsize=8, loc="upper right", ncol=2)
    bottom.plot(n, 1e3 * 0.8 * (model - x1), ".-", markersize=2, linewidth=0.5)
    bottom.set_ylabel("model - transistors (mV)", fontsize=8)
    bottom.set_xlabel("counted cycle")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    save(figure, "ota1-sampled.png")


def wake():
    wave = measure.read_waveforms(run_file("wake", "wake.txt"), measure.BENCHES["wake"][1])
    level = measure.midlevel(wave["p1"])
    start = measure.crossings(wave["time"], wave["en"], level, falling=False)[0]
    edges = measure.falling_edges(wave["time"], wave["p1"])
    edges = edges[edges > start]
    at = (edges - start) * 1e6
    time = (wave["time"] - start) * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    top.plot(time, wave["ibias"] * 1e6, color="lightgrey", linewidth=0.5, label="waveform")
    top.plot(at, measure.sample(wave["time"], wave["ibias"], edges) * 1e6, ".-", markersize=2,
             linewidth=0.6, label="at the falls of p1")
    top.set_ylabel("bias current (uA)")
    top.legend(fontsize=8)
    for plus, minus, name in (("xdut.x1p", "xdut.x1n", "OTA1"), ("xdut.x2p", "xdut.x2n", "OTA2")):
        common = 0.5 * measure.sample(wave["time"], wave[plus] + wave[minus], edges)
        middle.plot(at, common, ".-", markersize=2, linewidth=0.6, label=name)
    middle.set_ylabel("output CM at p1 fall (V)")
    middle.legend(fontsize=8)
    bottom.plot(time, wave["en"], linewidth=0.6, label="en")
    bottom.plot(time, wave["valid"], linewidth=0.6, label="valid")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from the rise of en (us)")
    bottom.legend(fontsize=8)
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    top.set_title("Wake-up at tt, whole circuit on transistors (OTA1 extracted)", fontsize=10)
    save(figure, "wake.png")


PLOTS = {"spectrum": model_spectrum, "level": sndr_level, "sampled": ota1_sampled, "wake": wake}


def main(argv):
    parser = argparse.ArgumentParser(prog="tools/plots.py")
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)}; all when none is named")
    parser.add_argument("--run", help="read a whole signoff run's folder (build/signoff/demwake) in place "
                                      "of the signoff sim folders")
    args = parser.parse_args(argv[1:])
    global RUN
    RUN = args.run
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    for name in args.plots or PLOTS:
        PLOTS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
