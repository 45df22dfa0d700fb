#!/usr/bin/env python3
import argparse
import datetime
import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import blocks  # noqa: E402
import deck  # noqa: E402
import demwake  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

ROOT = blocks.ROOT
BAND = 20e3
TONE = 1e3
LEVEL_DBFS = -6.0
RECORD = 2 ** 17
SEED = 1
SEEDS = (1, 2, 3)
TERMS = ("ktc", "ota1_noise", "ota2_noise", "settling", "gain")


class RunError(Exception):
    pass


def print_figures(figures, bench="model"):
    if measure.print_figures(bench, figures):
        raise RunError("a figure is not finite")


def amplitude(level_dbfs):
    return 10 ** (level_dbfs / 20)


def sndr(loop, level_dbfs=LEVEL_DBFS, seed=SEED, record=RECORD):
    fs = loop.fs
    u = demwake.tone(record, fs, TONE, amplitude(level_dbfs))
    run = demwake.simulate(loop, u, seed=seed)
    return spectrum.sndr_db(run["v"], fs, TONE, BAND), run


# MODEL AT THE CORNER

def noise_power(loop, level_dbfs, sndr_db):
    """In-band noise and distortion at the input, V^2, from an SNDR and the tone's power."""
    signal = (amplitude(level_dbfs) * loop.vref) ** 2 / 2
    return signal / 10 ** (sndr_db / 10)


def signed_uv(power):
    """A noise power's share as a signed rms in uV, negative where removing the source raised the noise."""
    return math.copysign(1e6 * math.sqrt(abs(power)), power)


def model_bench():
    folder = blocks.environment("SIGNOFF_DIR")
    header, netlist = blocks.environment("SIGNOFF_HEADER"), blocks.environment("SIGNOFF_NETLIST")
    loop, info = blocks.characterise(folder, header, netlist, blocks.corner_temperature())

    # Every seed with both signs of the comparator offset, the worst reading counts
    readings = {}
    runs = {}
    for seed in SEEDS:
        for sign in (1, -1):
            readings[seed, sign], runs[seed, sign] = sndr(blocks.with_offset(loop, sign), seed=seed)
    worst_seed, worse = min(readings, key=readings.get)
    # the worst run's bitstream, for the datasheet's spectrum
    np.savetxt(os.path.join(folder, "bitstream.txt"), runs[worst_seed, worse]["v"], fmt="%d")
    figures = {
        "sndr_db": readings[worst_seed, worse],
        "sndr_best_db": max(readings.values()),
        "sndr_offset_plus_db": min(readings[seed, 1] for seed in SEEDS),
        "sndr_offset_minus_db": min(readings[seed, -1] for seed in SEEDS),
        "worst_seed": float(worst_seed),
    }
    for seed in SEEDS:
        figures[f"sndr_seed{seed}_db"] = min(readings[seed, 1], readings[seed, -1])

    # NOISE BUDGET
    # Each source's in-band noise at the input is what removing it takes from the noise power, averaged
    # over the seeds with the worse offset sign; quantization is the bare loop's. An estimate from .noise
    # and kT/C, since ngspice's devices are silent in transient.
    signed = blocks.with_offset(loop, worse)
    whole = np.mean([noise_power(loop, LEVEL_DBFS, readings[seed, worse]) for seed in SEEDS])
    for term in TERMS + ("offset",):
        without = [sndr(demwake.without(signed, term), seed=seed)[0] for seed in SEEDS]
        figures[f"sndr_without_{term}_db"] = float(np.mean(without))
        rest = np.mean([noise_power(loop, LEVEL_DBFS, value) for value in without])
        figures[f"noise_{term}_uv"] = signed_uv(whole - rest)
    bare = signed
    for term in TERMS + ("offset",):
        bare = demwake.without(bare, term)
    figures["sqnr_db"] = sndr(bare)[0]
    figures["noise_quantization_uv"] = signed_uv(noise_power(loop, LEVEL_DBFS, figures["sqnr_db"]))
    figures["noise_total_uv"] = signed_uv(whole)

    run = runs[worst_seed, worse]
    figures["x1_peak_ratio"] = float(np.max(np.abs(run["x1"])))
    figures["x2_peak_ratio"] = float(np.max(np.abs(run["x2"])))
    figures["ota1_fit_span_ratio"] = blocks.OTA1_SPAN / loop.vref
    figures["ota2_fit_span_ratio"] = blocks.OTA2_SPAN / loop.vref
    for name in ("x1", "x2"):
        span = blocks.OTA1_SPAN if name == "x1" else blocks.OTA2_SPAN
        peak = max(float(np.max(np.abs(result[name]))) for result in runs.values())
        if peak * loop.vref > span:
            raise RunError(f"{name} leaves the range over which its OTA's gain was fitted")

    # Injected noise of the first integrator's input alone, from its sequences
    for term in ("ktc", "ota1_noise"):
        alone = demwake.without(loop, "ota1_noise" if term == "ktc" else "ktc")
        sequence = demwake.noise_sequences(alone, RECORD, SEEDS[0])["e1"]
        figures[f"{term}_inband_uv"] = 1e6 * math.sqrt(spectrum.inband_noise_power(sequence, loop.fs, None, BAND))
    sequence = demwake.noise_sequences(loop, RECORD, SEEDS[0])["e1"]
    figures["input_noise_inband_uv"] = 1e6 * math.sqrt(spectrum.inband_noise_power(sequence, loop.fs, None, BAND))
    signal = amplitude(LEVEL_DBFS) * loop.vref / math.sqrt(2)
    figures["signal_rms_mv"] = 1e3 * signal
    figures["comparator_offset_mv"] = 1e3 * blocks.COMPARATOR_OFFSET
    figures.update(info)
    print_figures(figures)


# COEFFICIENTS OF THE NETLIST

def coefficients_bench():
    """The ideal loop with the switch network's capacitors and Cg's sign as wired."""
    folder = blocks.environment("SIGNOFF_DIR")
    caps, sign = blocks.capacitances(folder, blocks.environment("SIGNOFF_HEADER"), blocks.environment("SIGNOFF_NETLIST"))
    loop = blocks.coefficient_loop(caps, sign)
    print_figures({
        "sqnr_db": sndr(loop)[0],
        "g": loop.g,
        "k1": loop.k1,
        "k2": loop.k2,
        "c1": loop.cf1 / loop.cf0,
        "c2": loop.cf2 / loop.cf0,
        "cg_ff": 1e15 * loop.cg,
    })


# KNOWN ANSWER

def ideal_bench():
    loop = demwake.ideal()
    fs = loop.fs
    u = demwake.tone(RECORD, fs, TONE, amplitude(LEVEL_DBFS))
    run = demwake.simulate(loop, u, seed=SEED)
    gain = spectrum.quantizer_gain(run["v"], run["y"])
    error = run["v"] - gain * run["y"]
    predicted = spectrum.linearized_qnoise_power(np.var(error), gain, fs, BAND, loop.g * loop.k2)
    measured = spectrum.inband_noise_power(run["v"] - u, fs, TONE, BAND)
    print_figures({
        "qnoise_error_db": spectrum.abs_error_db(measured, predicted),
        "qnoise_measured_uv": 1e6 * loop.vref * math.sqrt(measured),
        "qnoise_predicted_uv": 1e6 * loop.vref * math.sqrt(predicted),
        "quantizer_gain": gain,
        "sqnr_db": spectrum.sndr_db(run["v"], fs, TONE, BAND),
    })


# AGREEMENT WITH THE TRANSISTORS

def agreement(loop, inputs, stream, x1, x2, model_x1=None):
    """OTA1's sampled output replayed by the model from a run's input, bitstream and x2, against the run's."""
    if model_x1 is None:
        model_x1 = demwake.replay(loop, inputs, stream, x2, x1_start=x1[0])
    transistor_rms = float(np.sqrt(np.mean(x1 ** 2)))
    model_rms = float(np.sqrt(np.mean(model_x1 ** 2)))
    return {
        "ota1_rms_error_pct": spectrum.abs_error_pct(model_rms, transistor_rms),
        "ota1_rms_transistor_ratio": transistor_rms,
        "ota1_rms_model_ratio": model_rms,
        "ota1_sample_error_max_ratio": float(np.max(np.abs(model_x1 - x1))),
    }


def refuse_misses(figures):
    """A run whose sampled states break the loop's difference equations cannot agree with the model."""
    if figures["equation_misses"] > 0:
        raise RunError(f"{figures['equation_misses']:.0f} cycles break the loop's difference equations")


def agreement_figures(loop, wave, record=None):
    edges, vref, inputs, stream, x1, x2, misses = measure.loop_figures(wave, ("inp_s", "inn_s"), measure.CYCLES, loop.g)
    model_x1 = demwake.replay(loop, inputs, stream, x2, x1_start=x1[0])
    figures = agreement(loop, inputs, stream, x1, x2, model_x1)
    figures.update(misses)
    if record:
        # the samples behind the figure, for the datasheet's plot
        np.savetxt(record, np.column_stack([np.arange(inputs.size), inputs, stream, x1, model_x1]),
                   header="n u v x1_transistor x1_model (units of vref)", fmt="%.8g")
    return figures


def replay_loop(folder, header, netlist):
    """The model's loop for a replay: the switch network's capacitors and the OTA gains fitted at the corner."""
    caps, sign = blocks.capacitances(folder, header, netlist)
    gains, info = blocks.fit_gains(folder, header, netlist)
    loop = replace(blocks.coefficient_loop(caps, sign), ota1=gains["ota1"], ota2=gains["ota2"],
                   settling=blocks.SETTLING)
    return loop, info


def swing_bench():
    """The -3 dBFS tone on transistors: OTA1's swing, the loop equations, and the model replaying the run."""
    folder = blocks.environment("SIGNOFF_DIR")
    header = blocks.environment("SIGNOFF_HEADER")
    netlist = blocks.environment("SIGNOFF_NETLIST")
    reruns = deck.run(folder, "swing", header, netlist)
    figures_of, names = measure.BENCHES["swing"]
    wave = measure.read_waveforms(os.path.join(folder, "swing.txt"), names)
    figures = figures_of(wave, measure.resonator_gain(netlist))

    # The replay compares the model with this very run, so a trajectory that parts from a tighter run's
    # after a flipped decision moves no comparison.
    loop, info = replay_loop(folder, header, netlist)
    replayed = agreement_figures(loop, wave, os.path.join(folder, "agreement.txt"))
    figures.update({name: value for name, value in replayed.items() if name not in figures})
    figures["ota1_a0_db"] = info["ota1_a0_db"]
    figures["k1"] = loop.k1
    figures["tolerance_reruns"] = float(reruns)
    print_figures(figures, "swing")
    refuse_misses(figures)


# LEVEL SWEEP, OUTSIDE CI

SWEEP_LEVELS = [*range(-100, -10, 5), -12, -10, -8, -6, -5, -4, -3, -2.5, -2, -1.5, -1, -0.75, -0.5, -0.25, 0]
LINEAR_LEVELS = (-80, -20)     # dBFS, where SNDR rises 1 dB a dB


RUNAWAY = "the states ran away"
NO_TONE = "no tone above the noise"


def sweep_point(loop, level):
    """SNDR at one level, with the states' peaks; None where the loop leaves its fitted range."""
    try:
        value, result = sndr(loop, level_dbfs=level)
    except spectrum.SpectrumError as error:   # the tone is under the noise floor: no figure, no overload
        return None, math.nan, math.nan, f"{NO_TONE}: {error}"
    except ValueError as error:       # the gain polynomial went negative: the states ran away
        return None, math.inf, math.inf, f"{RUNAWAY}: {error}"
    x1 = float(np.max(np.abs(result["x1"])))
    x2 = float(np.max(np.abs(result["x2"])))
    inside = x1 * loop.vref <= blocks.OTA1_SPAN and x2 * loop.vref <= blocks.OTA2_SPAN
    return value, x1, x2, "" if inside else "states beyond the fitted range"


def sweep_summary(rows):
    """Dynamic range, peak SNDR, the end of the fitted range and the overload level.

    rows are (level, sndr or None, note) of both offset signs; a level counts by its worse sign. The
    loop overloads where its states run away, and the model's gains hold only inside the fitted range.
    """
    levels = sorted({level for level, _, _ in rows})
    worst = {level: min((value if value is not None and not note else -math.inf)
                        for lv, value, note in rows if lv == level) for level in levels}
    valid = [level for level in levels if math.isfinite(worst[level])]
    beyond = [level for level in levels if not math.isfinite(worst[level]) and level > LINEAR_LEVELS[1]]
    runaway = [level for level, value, note in rows if value is None and note.startswith(RUNAWAY)]
    linear = [worst[level] - level for level in valid if LINEAR_LEVELS[0] <= level <= LINEAR_LEVELS[1]]
    peak_level = max(valid, key=lambda level: worst[level])
    return {
        "dynamic_range_db": float(np.median(linear)),
        "peak_sndr_db": worst[peak_level],
        "peak_level_dbfs": float(peak_level),
        "fit_limit_dbfs": float(min(beyond)) if beyond else math.nan,
        "overload_dbfs": float(min(runaway)) if runaway else math.nan,
    }


def sweep(output):
    # signoff sim writes the tt header and netlist, which the sweep's own characterisation reads
    folder = os.path.join(ROOT, "build", "model", "sweep")
    os.makedirs(folder, exist_ok=True)
    subprocess.run(["signoff", "sim", "signoff/demwake.toml", "model", "--corner", "tt", "--samples", "0"],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    run = os.path.join(ROOT, "build", "signoff", "demwake.sim.model", "spec", "model", "tt")
    loop, _ = blocks.characterise(folder, os.path.join(run, "header.spice"), os.path.join(run, "cells.spice"), 27.0)
    table = ["level_dbfs,offset,sndr_db,x1_peak_ratio,x2_peak_ratio,note"]
    rows = []
    for level in SWEEP_LEVELS:
        for sign in (1, -1):
            value, x1, x2, note = sweep_point(blocks.with_offset(loop, sign), level)
            rows.append((level, value, note))
            shown = "" if value is None else f"{value:.3f}"
            table.append(f"{level},{'+' if sign > 0 else '-'},{shown},{x1:.4f},{x2:.4f},{note}")
    summary = sweep_summary(rows)
    lines = ["# Generated by make sweep (model/run.py sweep): the model's SNDR against input level at tt,",
             f"# 1 kHz tone, {RECORD} samples, seed {SEED}, comparator offset {blocks.COMPARATOR_OFFSET * 1e3:.2f} mV "
             f"with each sign, parameters fitted at tt, run on {datetime.date.today().isoformat()}.",
             f"# Summary over the worse offset sign: dynamic range {summary['dynamic_range_db']:.1f} dB "
             f"(median of SNDR - level over {LINEAR_LEVELS[0]} to {LINEAR_LEVELS[1]} dBFS), peak SNDR "
             f"{summary['peak_sndr_db']:.1f} dB at {summary['peak_level_dbfs']:g} dBFS inside the fitted range,",
             f"# states beyond the fitted range from {summary['fit_limit_dbfs']:g} dBFS, the loop overloads "
             f"(its states run away) from {summary['overload_dbfs']:g} dBFS.", *table]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(prog="model/run.py")
    parser.add_argument("bench", choices=("model", "model_ideal", "coefficients", "swing", "sweep"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "sweep.csv"))
    args = parser.parse_args(argv[1:])
    try:
        if args.bench == "model":
            model_bench()
        elif args.bench == "model_ideal":
            ideal_bench()
        elif args.bench == "coefficients":
            coefficients_bench()
        elif args.bench == "swing":
            swing_bench()
        else:
            sweep(args.output)
    except (RunError, blocks.BlockError, measure.MeasureError, spectrum.SpectrumError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
