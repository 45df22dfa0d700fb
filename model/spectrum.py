import math
import os

import numpy as np
from scipy import integrate
from scipy.signal import windows

# 7-term Blackman-Harris coefficients from H.-H. Albrecht, "A family of cosine-sum windows for
# high-resolution measurements" (ICASSP 2001). A 1-bit bitstream carries nearly full-scale noise
# out of band and a floor about 100 dB down in band, so the window's sidelobes must sit far below
# -100 dB. These stay under -175 dB. With the 4-term window (-92 dB) the ideal loop's bitstream
# read 1.4 dB lower at 2^17 samples.
BLACKMAN_HARRIS_7 = (
    0.271051400693424,
    0.433297939234485,
    0.218122999543110,
    0.065925446388031,
    0.010811742098371,
    0.000776584825226,
    0.000013887217352,
)
LOBE_BINS = 7               # main-lobe half-width to the first null
MIN_LENGTH = 1024
STABLE_GAIN = 4.0 / 3.0     # the linearized loop has a pole outside the unit circle from here on


class SpectrumError(ValueError):
    pass


# INPUT CHECKS

def _sequence(sequence, name="sequence"):
    try:
        values = np.asarray(sequence, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name}: not a sequence of numbers")
    if values.ndim != 1:
        raise SpectrumError(f"{name}: expected one dimension, got shape {values.shape}")
    if values.size == 0:
        raise SpectrumError(f"{name}: empty")
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"{name}: a value is not finite")
    return values


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name}: not a number: {value!r}")
    if not math.isfinite(number) or number <= 0:
        raise SpectrumError(f"{name}: must be positive and finite, got {value!r}")
    return number


def _length(length):
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)):
        raise SpectrumError(f"length: not an integer: {length!r}")
    if length < MIN_LENGTH:
        raise SpectrumError(f"sequence: {length} samples, at least {MIN_LENGTH} needed")
    if length & (length - 1):
        raise SpectrumError(f"sequence: length {length} is not a power of two")
    return int(length)


def _record(sequence):
    values = _sequence(sequence)
    _length(values.size)
    return values


# SPECTRUM

def power_spectrum(sequence, fs):
    """One-sided power per bin, as (frequency, power)."""
    values = _record(sequence)
    fs = _positive(fs, "fs")
    length = values.size

    # Scaling by the window's energy makes a sine's lobe sum to its mean square and a white
    # sequence's bins sum to its variance, whatever the window.
    window = windows.general_cosine(length, BLACKMAN_HARRIS_7, sym=False)
    power = np.abs(np.fft.rfft(values * window)) ** 2 / (length * np.sum(window ** 2))
    power[1:-1] *= 2.0
    frequency = np.fft.rfftfreq(length, d=1.0 / fs)
    return frequency, power


def spectrum_bins(length, fs, tone_hz, band_hz):
    """Indices of the tone's bins and of the noise bins in the band, as (tone, noise)."""
    length = _length(length)
    fs = _positive(fs, "fs")
    band_hz = _positive(band_hz, "band_hz")
    if band_hz > fs / 2:
        raise SpectrumError(f"band_hz: {band_hz:g} Hz lies above fs/2 = {fs / 2:g} Hz")
    resolution = fs / length
    edge = int(math.floor(band_hz / resolution + 1e-9))
    first = LOBE_BINS + 1
    if edge < first:
        raise SpectrumError(f"band_hz: {band_hz:g} Hz ends inside the DC lobe at {length} samples")

    # Every frequency lies within half a bin of its nearest centre, so the lobe's nulls always
    # fall outside the bins counted around that centre.
    if tone_hz is None:
        tone = np.zeros(0, dtype=int)
    else:
        tone_hz = _positive(tone_hz, "tone_hz")
        centre = int(round(tone_hz / resolution))
        if centre - LOBE_BINS < first:
            raise SpectrumError(f"tone_hz: {tone_hz:g} Hz (bin {centre}) is too close to DC at "
                                f"{length} samples, bin {first + LOBE_BINS} is the lowest")
        if centre + LOBE_BINS > edge:
            raise SpectrumError(f"tone_hz: {tone_hz:g} Hz (bin {centre}) is too close to the band "
                                f"edge (bin {edge}), bin {edge - LOBE_BINS} is the highest")
        tone = np.arange(centre - LOBE_BINS, centre + LOBE_BINS + 1)

    noise = np.setdiff1d(np.arange(first, edge + 1), tone)
    return tone, noise


def _measure(sequence, fs, tone_hz, band_hz):
    values = _record(sequence)
    frequency, power = power_spectrum(values, fs)
    tone, noise = spectrum_bins(values.size, fs, tone_hz, band_hz)
    return frequency, power, tone, noise


# FIGURES

def sndr_db(sequence, fs, tone_hz, band_hz):
    """Tone power over the noise and distortion of the band, in dB."""
    if tone_hz is None:
        raise SpectrumError("tone_hz: sndr_db needs a tone")
    frequency, power, tone, noise = _measure(sequence, fs, tone_hz, band_hz)

    # Refuse a stated tone that is not where the sequence has its peak, which catches a wrong
    # tone frequency or sample rate before it turns into a plausible figure.
    band = np.concatenate((tone, noise))
    peak = band[np.argmax(power[band])]
    expected = tone_hz / (frequency[1] - frequency[0])
    if abs(peak - expected) > 1.0:
        raise SpectrumError(f"tone_hz: the largest bin in the band is at {frequency[peak]:g} Hz, "
                            f"not near {tone_hz:g} Hz")

    signal = np.sum(power[tone])
    rest = np.sum(power[noise])
    if rest <= 0:
        raise SpectrumError("sequence: no noise in the band")
    return 10.0 * math.log10(signal / rest)


def inband_noise_power(sequence, fs, tone_hz, band_hz):
    """Power of the band without the DC lobe and the tone's bins (none when tone_hz is None)."""
    _, power, _, noise = _measure(sequence, fs, tone_hz, band_hz)
    return float(np.sum(power[noise]))


# LINEARIZED LOOP

def quantizer_gain(v, y):
    """E[v*y]/E[y^2] of a quantizer with input y and output v."""
    output = _sequence(v, "v")
    given = _sequence(y, "y")
    if output.shape != given.shape:
        raise SpectrumError(f"v and y: {output.size} and {given.size} samples")
    energy = np.mean(given ** 2)
    if energy <= 0:
        raise SpectrumError("y: all zero")
    gain = np.mean(output * given) / energy
    if gain <= 0:
        raise SpectrumError(f"v and y: gain {gain:g} is not positive, the sign is swapped")
    return float(gain)


def ntf_power(omega, gain, resonance=0.0):
    """|NTF_eff|^2 at omega (radians per sample) for 1/(1 + k*L), L = 2I + I^2, I = z^-1/(1 - z^-1).

    resonance is g*k2 of the feedback from x2 into the first integrator, which moves the NTF's zeros
    from DC to +-sqrt(g*k2) radians per sample.
    """
    delay = np.exp(-1j * np.asarray(omega, dtype=float))
    difference = 1.0 - delay

    # Multiplied through by (1 - z^-1)^2 to avoid the pole of I at DC.
    zeros = difference ** 2 + resonance * delay ** 2
    loop = 2.0 * delay * difference + delay ** 2
    return np.abs(zeros / (zeros + gain * loop)) ** 2


def linearized_qnoise_power(error_variance, quantizer_gain, fs, band_hz, resonance=0.0):
    """In-band power of white quantization error shaped by NTF_eff."""
    variance = _positive(error_variance, "error_variance")
    gain = _positive(quantizer_gain, "quantizer_gain")
    fs = _positive(fs, "fs")
    band_hz = _positive(band_hz, "band_hz")
    if band_hz > fs / 2:
        raise SpectrumError(f"band_hz: {band_hz:g} Hz lies above fs/2 = {fs / 2:g} Hz")
    if gain >= STABLE_GAIN:
        raise SpectrumError(f"quantizer_gain: {gain:g} makes the linearized loop unstable")

    # The error's density is variance/(fs/2) per Hz, so over omega it is variance/pi per radian.
    edge = 2.0 * math.pi * band_hz / fs
    shaped, _ = integrate.quad(ntf_power, 0.0, edge, args=(gain, resonance), epsabs=0.0, epsrel=1e-10, limit=200)
    return variance * shaped / math.pi


# COMPARISONS

def abs_error_db(measured, predicted):
    measured = _positive(measured, "measured")
    predicted = _positive(predicted, "predicted")
    return abs(10.0 * math.log10(measured / predicted))


def abs_error_pct(model, reference):
    model = _positive(model, "model")
    reference = _positive(reference, "reference")
    return 100.0 * abs(model - reference) / reference


# FILES

def read_sequence(path):
    """A sequence from a text file of one number a line (blank lines are skipped)."""
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such file")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 1:
                raise SpectrumError(f"{path}:{number}: {len(fields)} fields, expected one")
            try:
                value = float(fields[0])
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number: {line.strip()}")
            if not math.isfinite(value):
                raise SpectrumError(f"{path}:{number}: not finite: {line.strip()}")
            values.append(value)
    if not values:
        raise SpectrumError(f"{path}: no values")
    return np.array(values)
