"""Block simulations at one corner, and the model parameters fitted from them."""
import glob
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import demwake  # noqa: E402
import measure  # noqa: E402
import netlist as netlist_reader  # noqa: E402

# FIT RANGES
# Sampled x1 peaks near 0.35 Vref at -3 dBFS and x2 near 0.4 Vref at -6 dBFS, so OTA1's fit spans the
# ota1_swing limit of 0.5 Vref and OTA2's 0.6 Vref. The model bench fails where a state leaves its span.
OTA1_SPAN = 0.5 * 0.8          # V, differential
OTA2_SPAN = 0.6 * 0.8
SCALE = 10e-6                  # V, input scale of the fit

# COMPARATOR OFFSET
# Worst sample of the comparator offset row's mismatch run (5 samples at tt, seed 1) in the clean-clone
# CI run of 2026-12-24 with the comparator behind its power-down header, schematic; the run with the
# step held to 100 ps gave the same. The model applies it with both signs.
COMPARATOR_OFFSET = 2.93e-3

# SETTLING
# The settling rows hold OTA1's residual at the fall of p2 to 1e-4 of the largest DAC step at every
# corner, so the model carries that bound, growing with the step as a slewing residual does.
SETTLING = 1e-4

CAPACITORS = netlist_reader.CAPACITORS


class BlockError(Exception):
    pass


# CAPACITORS FROM THE NETLIST

def capacitor_units(netlist):
    """Each capacitor of the switch network as its list of cap_cmim units (w, l in um), per side."""
    try:
        return netlist_reader.capacitor_units(netlist)
    except netlist_reader.NetlistError as error:
        raise BlockError(str(error))


def resonator(netlist):
    """Cg's units and its sign, from its connections in the switch network."""
    try:
        return netlist_reader.resonator(netlist)
    except netlist_reader.NetlistError as error:
        raise BlockError(str(error))


# DECK

def spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(glob.glob(os.path.join(kit, "*.osdi")))
    if not models:
        raise BlockError(f"no OSDI models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Design sizes of the switch network for the decks that rebuild its parts, from its schematic, which LVS ties
# to the layout once it is drawn
SWNET = os.path.join(ROOT, "cells", "swnet.sp")
GAIN_DECK = os.path.join(ROOT, "model", "gain.sp")
NOISE_DECK = os.path.join(ROOT, "model", "noise.sp")
PERIOD = 195.3125e-9
P2_SAMPLE = 187e-9             # just before the fall of p2
RAMP_CYCLES = (41, 100)
GAIN_STOP = 101 * PERIOD


def write_deck(folder, name, title, template, header, netlist, control, extra=()):
    body = []
    if template:
        with open(template) as handle:
            try:
                body = list(netlist_reader.sized_lines(handle.read().splitlines(), SWNET))
            except netlist_reader.NetlistError as error:
                raise BlockError(str(error))
    lines = [title, f".include {header}", f".include {netlist}", *body, *extra, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def gain_control():
    return [
        "save d1 d2 y1p y1n y2p y2n",
        f"tran 0.5n {GAIN_STOP:.6e} 0 2n",
        "let vin1 = v(d1)",
        "let vout1 = v(y1p) - v(y1n)",
        "let vin2 = v(d2)",
        "let vout2 = v(y2p) - v(y2n)",
        "wrdata gain.txt vin1 vout1 vin2 vout2",
    ]


def noise_control():
    return [
        "noise v(x1ip,x1in) vd1ip dec 20 20 1e9",
        "setplot previous",
        "wrdata ota1_noise.txt onoise_spectrum",
        "noise v(x2ip,x2in) vd2ip dec 20 20 1e9",
        "setplot previous",
        "wrdata ota2_noise.txt onoise_spectrum",
        "noise v(x1np,x1nn) vd1np dec 20 20 5e6",
        "setplot previous",
        "wrdata ota1_input_noise.txt inoise_spectrum",
        "noise v(x2np,x2nn) vd2np dec 20 20 5e6",
        "setplot previous",
        "wrdata ota2_input_noise.txt inoise_spectrum",
    ]


def capacitor_control(sizes):
    return [
        "ac lin 1 1e6 1e6",
        *[f"let cap{index} = abs(imag(i(vcu{index})))/(2*pi*1e6)" for index in range(len(sizes))],
        "wrdata capacitors.txt " + " ".join(f"cap{index}" for index in range(len(sizes))),
    ]


def capacitor_lines(sizes):
    lines = ["* CAPACITOR UNITS"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vcu{index} cu{index} 0 dc 0 ac 1")
        lines.append(f"xcu{index} cu{index} 0 cap_cmim w={width}u l={length}u")
    return lines


def sampled_transfer(time, vin, vout):
    """Input and output at the end of each p2 of the ramp."""
    cycles = np.arange(*RAMP_CYCLES)
    when = cycles * PERIOD + P2_SAMPLE
    if time[-1] < when[-1]:
        raise BlockError("the gain run ends before its ramp")
    return np.interp(when, time, vin), np.interp(when, time, vout)


def run_ngspice(folder, deck, log_name):
    """ngspice on a deck in folder; returns the log, and raises BlockError on a failure that its exit code
    or log shows."""
    spiceinit(folder)
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, HOME=folder))
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode}, see {log}")
    for pattern in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "doAnalyses"):
        if pattern in text:
            raise BlockError(f"ngspice reported '{pattern}', see {log}")
    return text


def read_columns(path, names):
    """Named columns of an ngspice wrdata file, through the bench figures' reader."""
    try:
        return measure.read_table(path, names)
    except measure.MeasureError as error:
        raise BlockError(str(error))


# GAIN FIT

def fit_gain(vin, vout, span):
    """A0, b1 and b2 of vin - offset = vout/A(vout) over |vout| <= span, and the input offset."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    sign = np.sign(np.polyfit(vin[np.abs(vout) < 0.5 * span], vout[np.abs(vout) < 0.5 * span], 1)[0])
    vout = sign * vout
    inside = np.abs(vout) <= span
    if inside.sum() < 8 or vout[inside].max() < 0.9 * span or vout[inside].min() > -0.9 * span:
        raise BlockError(f"the sweep does not reach +-{span:.2f} V at the output")
    x, y = vout[inside], vin[inside]
    slope, intercept = np.polyfit(x, y, 1)
    start = np.array([intercept / SCALE, 1.0 / slope / 100.0, 0.0, 0.0])

    def residual(p):
        offset, a0, b1, b2 = p[0] * SCALE, p[1] * 100.0, p[2], p[3]
        return (y - offset - x / (a0 * (1 + b1 * x + b2 * x * x))) / SCALE

    result = least_squares(residual, start)
    if not result.success:
        raise BlockError(f"gain fit failed: {result.message}")
    offset, a0, b1, b2 = result.x[0] * SCALE, result.x[1] * 100.0, result.x[2], result.x[3]
    gain = demwake.Gain(a0, b1, b2)
    for edge in (-span, span):
        gain(edge)
    error = np.sqrt(np.mean(residual(result.x) ** 2)) * SCALE
    return gain, {"offset_v": offset, "fit_rms_error_v": error, "polarity": sign, "points": int(inside.sum())}


# NOISE

def loglog(frequency, density):
    logf, logd = np.log(frequency), np.log(density)

    def at(f):
        f = np.asarray(f, dtype=float)
        out = np.zeros_like(f)
        inside = (f >= frequency[0]) & (f <= frequency[-1])
        out[inside] = np.exp(np.interp(np.log(f[inside]), logf, logd))
        return out
    return at


CHOP_HARMONICS = 31     # odd harmonics of the chop square wave that are translated one by one


def chopped_psd(input_noise, fs, frequency):
    """An OTA's input noise density at frequency, chopped by a square wave at fs/2.

    Each odd harmonic k of the square wave moves the spectrum to k*fs/2 with weight (2/(pi*k))^2. Above the
    spectrum's top the density is taken as its top value, the white floor, which the remaining harmonics
    carry with their remaining weight, so white noise passes unchanged and flicker noise leaves the band.
    """
    source_frequency, source_density = (np.asarray(column, dtype=float) for column in input_noise)
    logf, logd = np.log(source_frequency), np.log(source_density)

    def density(f):
        return np.exp(np.interp(np.log(np.maximum(f, source_frequency[0])), logf, logd))

    frequency = np.asarray(frequency, dtype=float)
    chopped = np.zeros_like(frequency)
    weight = 0.0
    for k in range(1, CHOP_HARMONICS + 1, 2):
        share = (2 / (np.pi * k)) ** 2
        chopped += share * (density(np.abs(frequency - k * fs / 2)) + density(frequency + k * fs / 2))
        weight += 2 * share
    return chopped + (1 - weight) * source_density[-1]


def inband_uv(frequency, density):
    """rms in uV of a noise density over its points up to 20 kHz."""
    band = np.asarray(frequency) <= 20e3
    return 1e6 * np.sqrt(np.trapezoid(np.asarray(density)[band], np.asarray(frequency)[band]))


def folded_psd(input_noise, sampled_noise, fs, points=400):
    """Spectral density of an OTA's input noise as the fall of p2 samples it, on 20 Hz to fs/2.

    Below fs/2 it is the OTA's own input noise. Above, each image comes from the integrating phase's
    output noise referred to the input, which the closed loop limits in bandwidth.
    """
    own = loglog(*input_noise)
    images = loglog(*sampled_noise)
    grid = np.geomspace(input_noise[0][0], fs / 2, points)
    folded = own(grid)
    for image in range(1, int(sampled_noise[0][-1] / fs) + 2):
        folded += images(image * fs - grid) + images(image * fs + grid)
    return grid, folded


def read_noise(path, vector, top):
    data = read_columns(path, ["frequency", vector])
    frequency, density = data["frequency"], data[vector] ** 2
    if frequency[0] > 21 or frequency[-1] < 0.99 * top or np.any(density <= 0):
        raise BlockError(f"{path}: the spectrum does not span 20 Hz to {top:.3g} Hz")
    return frequency, density


# CHARACTERISATION

def capacitances(folder, header, netlist):
    """Each capacitor of the switch network at the corner, with Cg as cg, and Cg's sign."""
    units = capacitor_units(netlist)
    feedback = resonator(netlist)
    sizes = sorted({size for found in (*units.values(), feedback.units) for size in found})
    deck = write_deck(folder, "capacitors.sp", "Demwake model: capacitor units of the switch network", None,
                      header, netlist, capacitor_control(sizes), capacitor_lines(sizes))
    run_ngspice(folder, deck, "capacitors.log")

    names = [f"cap{index}" for index in range(len(sizes))]
    measured = read_columns(os.path.join(folder, "capacitors.txt"), names)
    unit_value = {size: float(measured[name][0]) for size, name in zip(sizes, names)}
    caps = {name: float(sum(unit_value[size] for size in found)) for name, found in units.items()}
    caps["cg"] = float(sum(unit_value[size] for size in feedback.units))
    return caps, feedback.sign


def coefficient_loop(caps, sign):
    """The ideal loop with the switch network's capacitors."""
    return replace(demwake.ideal(), cs1=caps["cs1"], ci1=caps["ci1"], cs2=caps["cs2"], ci2=caps["ci2"],
                   cf0=caps["cf0"], cf1=caps["cf1"], cf2=caps["cf2"], cg=caps["cg"], cg_sign=sign)


def fit_gains(folder, header, netlist):
    """Each OTA's fitted gain at the corner, with a dictionary of the fits."""
    deck = write_deck(folder, "gain.sp", "Demwake model: OTA1 and OTA2 transfer with the CMFB clocked",
                      GAIN_DECK, header, netlist, gain_control())
    run_ngspice(folder, deck, "gain.log")

    info = {}
    gains = {}
    data = read_columns(os.path.join(folder, "gain.txt"), ["time", "vin1", "vout1", "vin2", "vout2"])
    for index, (ota, span) in enumerate((("ota1", OTA1_SPAN), ("ota2", OTA2_SPAN)), start=1):
        vin, vout = sampled_transfer(data["time"], data[f"vin{index}"], data[f"vout{index}"])
        gain, fit = fit_gain(vin, vout, span)
        gains[ota] = gain
        info[f"{ota}_a0_db"] = 20 * np.log10(gain.a0)
        info[f"{ota}_b1"] = gain.b1
        info[f"{ota}_b2"] = gain.b2
        info[f"{ota}_gain_edge_db"] = 20 * np.log10(min(gain(-span), gain(span)))
        info[f"{ota}_offset_uv"] = 1e6 * fit["offset_v"]
        info[f"{ota}_fit_error_uv"] = 1e6 * fit["fit_rms_error_v"]
        info[f"{ota}_fit_points"] = float(fit["points"])
    return gains, info


def characterise(folder, header, netlist, temperature):
    """Model loop at the corner of header and netlist, with a dictionary of what was fitted."""
    caps, sign = capacitances(folder, header, netlist)
    deck = write_deck(folder, "noise.sp", "Demwake model: integrating-phase noise of both OTAs",
                      NOISE_DECK, header, netlist, noise_control())
    run_ngspice(folder, deck, "noise.log")
    gains, info = fit_gains(folder, header, netlist)

    fs = demwake.Loop().fs
    psd = {}
    for ota, sample, integrating in (("ota1", "cs1", "ci1"), ("ota2", "cs2", "ci2")):
        own = read_noise(os.path.join(folder, f"{ota}_input_noise.txt"), "inoise_spectrum", fs / 2)
        if ota == "ota1":
            info["ota1_unchopped_inband_uv"] = inband_uv(*own)
            own = (own[0], chopped_psd(own, fs, own[0]))
        frequency, density = read_noise(os.path.join(folder, f"{ota}_noise.txt"), "onoise_spectrum", 0.9e9)
        # The noise gain 1 + Cs/Ci leaves out the pair's gate capacitance, so the images read high.
        sampled = (frequency, density / (1 + caps[sample] / caps[integrating]) ** 2)
        grid, folded = folded_psd(own, sampled, fs)
        psd[ota] = (tuple(grid), tuple(folded))
        info[f"{ota}_inband_uv"] = inband_uv(grid, folded)
        info[f"{ota}_own_inband_uv"] = inband_uv(*own)

    loop = replace(
        coefficient_loop(caps, sign),
        ota1=gains["ota1"], ota2=gains["ota2"],
        offset=COMPARATOR_OFFSET, settling=SETTLING, temperature=temperature,
        noise=demwake.Noise(
            ota1_psd=psd["ota1"], ota2_psd=psd["ota2"],
            sample1_variance=demwake.ktc_variance(caps["cs1"], temperature),
            sample2_variance=demwake.ktc_variance(caps["cs2"], temperature),
            summer_variance=demwake.ktc_variance(caps["cf0"] + caps["cf1"] + caps["cf2"], temperature),
        ),
    )
    for name, value in caps.items():
        info[f"{name}_pf"] = 1e12 * value
    info["k1"] = loop.k1
    info["k2"] = loop.k2
    info["g"] = loop.g
    return loop, info


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set")
    return value


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BlockError("SIGNOFF_TEMP is not set")
    return float(text)


def with_offset(loop, sign):
    return replace(loop, offset=sign * abs(loop.offset))
