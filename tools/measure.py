#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

import netlist as netlist_reader

CYCLES = 256                # decisions counted after the reset is released, unless --cycles says
BIT_DELAY = 50e-9           # d is read this long after the fall of p1, well after the decision
CM_BAND = 10e-3
BIAS_BAND = 0.01
FINAL_SAMPLES = 8           # falls of p1 that give a final value

# LOOP EQUATIONS
K1 = 0.2
K2 = 0.5
C1 = 10.0
C2 = 10.0
STEP_TOLERANCE = 0.01       # Vref, plus STEP_SHARE of the expected step
STEP_SHARE = 0.1
SIGN_BAND = 0.5             # |u + c1*x1 + c2*x2| below this may go either way (offset, noise)


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_table(path, names, least_rows=1):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows of data, at least {least_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return columns


def read_waveforms(path, names):
    """Columns of a transient run's wrdata file, whose time never decreases.

    At a breakpoint ngspice can take a step shorter than wrdata prints, which shows as a repeated
    time. Of such rows the last is kept.
    """
    columns = read_table(path, names, least_rows=2)
    step = np.diff(columns["time"])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.append(step > 0, True)
    if keep.sum() < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return {name: values[keep] for name, values in columns.items()}


# EDGES AND SAMPLES

def crossings(time, value, level, falling):
    """Times at which value crosses level, interpolated between points."""
    above = value > level
    if falling:
        index = np.where(above[:-1] & ~above[1:])[0]
    else:
        index = np.where(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def midlevel(value):
    return 0.5 * (value.max() + value.min())


def sample(time, value, when):
    when = np.asarray(when)
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError("a sample lies outside the run")
    return np.interp(when, time, value)


def falling_edges(time, clock):
    return crossings(time, clock, midlevel(clock), falling=True)


def settle_time(time, value, final, band):
    """Time from which value stays within band of final: the last time it leaves the band."""
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasureError("never settles within the run")
    if not outside.any():
        return time[0]
    return time[np.where(outside)[0][-1] + 1]


# BENCH FIGURES

def decisions(wave, cycles=CYCLES):
    """Falls of p1 after the reset is released, one a counted decision."""
    release = crossings(wave["time"], wave["rst"], midlevel(wave["p1"]), falling=True)
    if release.size == 0:
        raise MeasureError("rst is never released")
    edges = falling_edges(wave["time"], wave["p1"])
    edges = edges[edges > release[0]]
    if edges.size < cycles:
        raise MeasureError(f"only {edges.size} decisions after the reset, {cycles} needed")
    return edges[:cycles]


def bits(wave, edges):
    level = midlevel(wave["p1"])
    return np.where(sample(wave["time"], wave["dout"], edges + BIT_DELAY) > level, 1.0, -1.0)


def reference(wave, edges):
    return sample(wave["time"], wave["vrefp_s"] - wave["vrefn_s"], edges)


def differential(wave, plus, minus, edges):
    return sample(wave["time"], wave[plus] - wave[minus], edges)


def equation_misses(inputs, stream, x1, x2, g):
    """Two-cycle windows in which the sampled states break the loop's difference equations (all in Vref).

    g is the resonator's feedback from x2 into the first integrator, x1[n+1] - x1[n] = k1*(u - v) - g*x2.
    The chopped OTA1 puts an offset of alternating sign on each sampled step, which cancels over two cycles,
    so each integrator's change over two cycles is held to the sum of its two expected steps.
    """
    step1 = K1 * (inputs[:-1] - stream[:-1]) - g * x2[:-1]
    step2 = K2 * x1[:-1]
    pair1 = step1[:-1] + step1[1:]
    pair2 = step2[:-1] + step2[1:]
    miss1 = np.abs(x1[2:] - x1[:-2] - pair1) > STEP_TOLERANCE + STEP_SHARE * np.abs(pair1)
    miss2 = np.abs(x2[2:] - x2[:-2] - pair2) > STEP_TOLERANCE + STEP_SHARE * np.abs(pair2)
    total = inputs + C1 * x1 + C2 * x2
    sign = (np.abs(total) > SIGN_BAND) & (np.sign(total) != stream)
    return int(miss1.sum()), int(miss2.sum()), int(sign.sum())


def chop_states(wave, edges):
    """Chop state at each edge: 1 with ch1 high, 2 with ch2 high."""
    return np.where(sample(wave["time"], wave["xdut.ch1"] - wave["xdut.ch2"], edges) > 0, 1.0, 2.0)


def chop_both_high_ratio(wave):
    """Highest min(ch1, ch2) over the whole run, from its operating point, as a share of the supply."""
    return float(np.max(np.minimum(wave["xdut.ch1"], wave["xdut.ch2"]))) / (2 * midlevel(wave["p1"]))


def chop_figures(wave, edges):
    """Both chop phases over the whole run, and their state in the counted cycles."""
    states = chop_states(wave, edges)
    return {
        "chop_both_high_ratio": chop_both_high_ratio(wave),
        "chop_first_state": states[0],
        "chop_repeats": float(np.sum(states[1:] == states[:-1])),
    }


def loop_figures(wave, inputs_from, cycles, g):
    edges = decisions(wave, cycles)
    vref = reference(wave, edges)
    inputs = differential(wave, inputs_from[0], inputs_from[1], edges) / vref
    stream = bits(wave, edges)
    x1 = differential(wave, "xdut.x1p", "xdut.x1n", edges) / vref
    x2 = differential(wave, "xdut.x2p", "xdut.x2n", edges) / vref
    miss1, miss2, sign = equation_misses(inputs, stream, x1, x2, g)
    return edges, vref, inputs, stream, x1, x2, {
        "integrator1_misses": float(miss1),
        "integrator2_misses": float(miss2),
        "quantizer_misses": float(sign),
        "equation_misses": float(miss1 + miss2 + sign),
        **chop_figures(wave, edges),
    }


def convert_figures(wave, g, cycles=CYCLES):
    edges, vref, inputs, stream, x1, x2, misses = loop_figures(wave, ("inp_s", "inn_s"), cycles, g)
    figures = {
        "mean_error_fs": abs(stream.mean() - inputs.mean()),
        "bits_mean_fs": stream.mean(),
        "input_fs": inputs.mean(),
        "ota1_mean_v": (x1 * vref).mean(),
        "ota2_mean_v": (x2 * vref).mean(),
        "decisions": float(edges.size),
    }
    figures.update(misses)
    return figures


def peak_ratio(wave, plus, minus, edges):
    return np.max(np.abs(differential(wave, plus, minus, edges) / reference(wave, edges)))


def swing_figures(wave, g, cycles=CYCLES):
    edges, vref, inputs, stream, x1, x2, misses = loop_figures(wave, ("inp_s", "inn_s"), cycles, g)
    inside = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
    figures = {
        "ota1_peak_ratio": peak_ratio(wave, "xdut.x1p", "xdut.x1n", edges),
        "ota2_peak_ratio": peak_ratio(wave, "xdut.x2p", "xdut.x2n", edges),
        "ota1_rms_ratio": float(np.sqrt(np.mean(x1 ** 2))),
    }
    figures.update(misses)
    for node in ("x1p", "x1n", "v1p", "v1n"):
        trace = wave["xdut." + node][inside]
        figures[node + "_max_v"] = trace.max()
        figures[node + "_min_v"] = trace.min()
    return figures


def loop_bench_figures(wave, g, cycles=CYCLES):
    edges, vref, inputs, stream, x1, x2, misses = loop_figures(wave, ("inp_s", "inn_s"), cycles, g)
    figures = {
        "decisions": float(edges.size),
        "input_fs": inputs.mean(),
        "x1_step_mean": np.mean(np.abs(np.diff(x1))),
        "x2_step_mean": np.mean(np.abs(np.diff(x2))),
    }
    figures.update(misses)
    return figures


def chopper_figures(wave, g, cycles=CYCLES):
    """OTA1's offset in the first integrator's step errors, e = c0 + c1*x1 + c2*(u - v) + a*s, s the chop sign.

    Unchopped, an offset Vos adds k1*Vos to every step. Chopped, each step carries (2 - k1)*s*Vos, which
    averages out, and c0 is what is left. Both are given back at OTA1's input, in mV.
    """
    edges, vref, inputs, stream, x1, x2, misses = loop_figures(wave, ("inp_s", "inn_s"), cycles, g)
    error = np.diff(x1) - (K1 * (inputs[:-1] - stream[:-1]) - g * x2[:-1])
    sign = np.where(chop_states(wave, edges)[:-1] == 1, 1.0, -1.0)
    columns = [np.ones_like(error), x1[:-1], inputs[:-1] - stream[:-1]]
    if np.ptp(sign) > 0:
        columns.append(sign)
    fit = np.linalg.lstsq(np.column_stack(columns), error, rcond=None)[0]
    alternation = fit[3] if len(fit) == 4 else 0.0
    volts = vref.mean() * 1e3
    figures = {
        "steps": float(error.size),
        "residual_offset_mv": abs(fit[0]) * volts / K1,
        "ota1_offset_mv": abs(alternation) * volts / (2 - K1),
        "step_error_mean": float(error.mean()),
    }
    figures.update(misses)
    return figures


def final_value(samples):
    """Mean of the last samples of a quantity sampled at the falls of p1."""
    if samples.size <= FINAL_SAMPLES:
        raise MeasureError("too few samples to settle")
    return samples[-FINAL_SAMPLES:].mean()


def rises(wave, name):
    return crossings(wave["time"], wave[name], midlevel(wave["p1"]), falling=False)


def settling_from(wave, start):
    """Settling of the bias current and both output common modes, from start, at the falls of p1."""
    time = wave["time"]
    edges = falling_edges(time, wave["p1"])
    edges = edges[edges > start]
    current = sample(time, wave["ibias"], edges)
    common1 = 0.5 * sample(time, wave["xdut.x1p"] + wave["xdut.x1n"], edges)
    common2 = 0.5 * sample(time, wave["xdut.x2p"] + wave["xdut.x2n"], edges)
    bias = final_value(current)
    if bias <= 0:
        raise MeasureError("no bias current at the end of the run")
    return {
        "bias_settle_us": (settle_time(edges, current, bias, BIAS_BAND * bias) - start) * 1e6,
        "cm1_settle_us": (settle_time(edges, common1, final_value(common1), CM_BAND) - start) * 1e6,
        "cm2_settle_us": (settle_time(edges, common2, final_value(common2), CM_BAND) - start) * 1e6,
        "bias_final_ua": bias * 1e6,
    }


def valid_after(wave, start):
    """Time from start to the first rise of valid after it, and the settling figures from start."""
    valid = rises(wave, "valid")
    valid = valid[valid > start]
    if valid.size == 0:
        raise MeasureError("valid never rises")
    figures = settling_from(wave, start)
    figures["valid_us"] = (valid[0] - start) * 1e6
    settled = max(figures["bias_settle_us"], figures["cm1_settle_us"], figures["cm2_settle_us"])
    figures["valid_after_settled_us"] = figures["valid_us"] - settled
    return figures


def share_of_supply(wave, name, start, stop, pick):
    """Highest or lowest value of a logic node from start to stop, as a share of the supply."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples of {name} between {start:.4g} and {stop:.4g} s")
    return float(pick(wave[name][inside])) / (2 * midlevel(wave["p1"]))


def trapezoid(values, times):
    """Integral of sampled values over time by the trapezoid rule."""
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def energy(wave, start, stop):
    """Energy drawn from vdda between two times, by the trapezoid rule."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples to integrate the supply current")
    power = wave["idda"][inside] * wave["vdda"][inside]
    return trapezoid(power, time[inside])


def wake_figures(wave):
    enable = rises(wave, "en")
    if enable.size == 0:
        raise MeasureError("en never rises")
    figures = valid_after(wave, enable[0])
    figures["wake_energy_nj"] = energy(wave, enable[0], enable[0] + figures["valid_us"] * 1e-6) * 1e9
    figures["chop_both_high_ratio"] = chop_both_high_ratio(wave)
    return figures


def wake_restart_figures(wave):
    """en rises, falls and rises again: the wake counts from the last rise, and pd rose in between."""
    time = wave["time"]
    enable = rises(wave, "en")
    disable = crossings(time, wave["en"], midlevel(wave["p1"]), falling=True)
    if enable.size < 2 or disable.size == 0:
        raise MeasureError("en does not rise, fall and rise again")
    start = enable[-1]
    low = disable[(disable > enable[0]) & (disable < start)]
    if low.size == 0:
        raise MeasureError("en does not fall between its rises")
    figures = valid_after(wave, start)
    figures["early_valid_ratio"] = share_of_supply(wave, "valid", time[0], start, np.max)
    figures["pd_restart_ratio"] = share_of_supply(wave, "pd", low[0], start, np.max)
    figures["chop_both_high_ratio"] = chop_both_high_ratio(wave)
    return figures


def wake_stopped_figures(wave):
    """en rises while the clocks are stopped: asleep until they start, then a whole wake from there."""
    time = wave["time"]
    enable = rises(wave, "en")
    if enable.size == 0:
        raise MeasureError("en never rises")
    edges = falling_edges(time, wave["p1"])
    edges = edges[edges > enable[0]]
    if edges.size == 0:
        raise MeasureError("the clocks never start")
    start = edges[0]
    figures = valid_after(wave, start)
    figures["valid_after_en_us"] = figures["valid_us"] + (start - enable[0]) * 1e6
    figures["early_valid_ratio"] = share_of_supply(wave, "valid", time[0], start, np.max)
    figures["pd_stopped_ratio"] = share_of_supply(wave, "pd", enable[0], start, np.min)
    gap = start - enable[0]
    quiet = (time >= enable[0] + 0.25 * gap) & (time <= enable[0] + 0.75 * gap)
    if np.count_nonzero(quiet) < 2:
        raise MeasureError("too few samples while the clocks are stopped")
    times = time[quiet]
    current = wave["idda"][quiet]
    figures["stopped_current_ua"] = trapezoid(current, times) / (times[-1] - times[0]) * 1e6
    figures["chop_both_high_ratio"] = chop_both_high_ratio(wave)
    return figures


WAKE_NODES = ["time", "p1", "en", "pd", "valid", "idda", "vdda", "ibias", "xdut.x1p", "xdut.x1n",
              "xdut.x2p", "xdut.x2n", "xdut.ch1", "xdut.ch2"]

LOOP_NODES = ["time", "p1", "rst", "dout", "inp_s", "inn_s", "vrefp_s", "vrefn_s",
              "xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.ch1", "xdut.ch2"]

BENCHES = {
    "convert": (convert_figures, LOOP_NODES),
    "loop": (loop_bench_figures, LOOP_NODES),
    "chopper": (chopper_figures, LOOP_NODES),
    "swing": (swing_figures, LOOP_NODES + ["xdut.v1p", "xdut.v1n"]),
    "wake": (wake_figures, WAKE_NODES),
    "wake_restart": (wake_restart_figures, WAKE_NODES),
    "wake_stopped": (wake_stopped_figures, WAKE_NODES),
}


def resonator_gain(path):
    """g of the switch network in a netlist, at the kit's typical capacitance per area."""
    try:
        return netlist_reader.resonator_gain(path)
    except (netlist_reader.NetlistError, OSError) as error:
        raise MeasureError(str(error))


def run_netlist(folder):
    """The netlist that signoff simulated: a command bench's, or the cells of a deck's run folder."""
    path = os.environ.get("SIGNOFF_NETLIST") or os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no netlist to read the resonator from")
    return path


def cycle_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}")
    if count < 2:
        raise argparse.ArgumentTypeError(f"at least 2 cycles are needed, not {count}")
    return count


def main(argv):
    parser = argparse.ArgumentParser(prog=os.path.basename(argv[0]))
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--cycles", type=cycle_count, help=f"counted decisions (default {CYCLES})")
    args = parser.parse_args(argv[1:])
    bench = args.bench
    figures, names = BENCHES[bench]
    options = {}
    if args.cycles is not None:
        if bench.startswith("wake"):
            parser.error("the wake benches count no decisions")
        options["cycles"] = args.cycles

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if bench.startswith("wake"):
            wave = read_waveforms(os.path.join(folder, "wake.txt"), names)
        else:
            wave = read_waveforms(os.path.join(folder, bench + ".txt"), names)
            options["g"] = resonator_gain(run_netlist(folder))
        results = figures(wave, **options)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    return print_figures(bench, results)


def print_figures(bench, results):
    """Print each figure as 'name = value'; 1 if one is not finite, 0 otherwise."""
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
