import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FS = 5.12e6
BAND = 20e3
TONE = 1e3
LENGTH = 2 ** 17
RESOLUTION = FS / LENGTH    # 39.0625 Hz, so the 1 kHz tone sits at bin 25.6
WIDE_BAND = FS / 4          # enough bins that a white-noise sum is good to about 0.05 dB (one sigma)
AMPLITUDE = 0.5             # -6 dBFS

# Bins 8 to 32768 lie in the wide band, less the 15 tone bins, and each carries 2/LENGTH of a
# white sequence's variance.
WIDE_SHARE = (32768 - 7 - 15) * 2 / LENGTH


# SYNTHETIC SEQUENCES

def sine(amplitude, frequency, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * frequency / FS * np.arange(length) + 0.3)


def white(sigma, seed, length=LENGTH):
    return sigma * np.random.default_rng(seed).standard_normal(length)


def sigma_for(sndr, share):
    return math.sqrt(AMPLITUDE ** 2 / 2 / (10 ** (sndr / 10) * share))


# SCALING

@pytest.mark.parametrize("bin_offset", [0.0, 0.25, 0.5])
def test_full_scale_sine_lobe_sums_to_mean_square(bin_offset):
    frequency = (25 + bin_offset) * RESOLUTION
    _, power = spectrum.power_spectrum(sine(1.0, frequency), FS)
    tone, _ = spectrum.spectrum_bins(LENGTH, FS, frequency, BAND)
    assert np.sum(power[tone]) == pytest.approx(0.5, rel=1e-6)


def test_white_noise_band_sum_is_its_share():
    sigma = 0.01
    measured = spectrum.inband_noise_power(white(sigma, 11), FS, TONE, WIDE_BAND)
    assert spectrum.abs_error_db(measured, sigma ** 2 * WIDE_SHARE) < 0.2


def test_white_noise_without_tone_counts_every_band_bin_past_dc():
    sigma = 0.01
    measured = spectrum.inband_noise_power(white(sigma, 12), FS, None, WIDE_BAND)
    assert spectrum.abs_error_db(measured, sigma ** 2 * (32768 - 7) * 2 / LENGTH) < 0.2


# SNDR

@pytest.mark.parametrize("sndr, seed", [(60.0, 21), (80.0, 22), (100.0, 23)])
def test_tone_and_noise_read_their_sndr(sndr, seed):
    sequence = sine(AMPLITUDE, TONE) + white(sigma_for(sndr, WIDE_SHARE), seed)
    assert spectrum.sndr_db(sequence, FS, TONE, WIDE_BAND) == pytest.approx(sndr, abs=0.2)


@pytest.mark.parametrize("sndr, seed", [(60.0, 31), (90.0, 32)])
def test_doubled_noise_reads_3db_lower(sndr, seed):
    noise = white(sigma_for(sndr, WIDE_SHARE), seed)
    single = spectrum.sndr_db(sine(AMPLITUDE, TONE) + noise, FS, TONE, WIDE_BAND)
    double = spectrum.sndr_db(sine(AMPLITUDE, TONE) + math.sqrt(2) * noise, FS, TONE, WIDE_BAND)
    assert single - double == pytest.approx(3.0, abs=0.2)


def test_dc_offset_is_left_out():
    sequence = sine(AMPLITUDE, TONE) + white(sigma_for(80.0, WIDE_SHARE), 24) + 0.05
    assert spectrum.sndr_db(sequence, FS, TONE, WIDE_BAND) == pytest.approx(80.0, abs=0.2)


def test_third_harmonic_in_band_is_distortion():
    harmonic = AMPLITUDE * 1e-3
    sequence = sine(AMPLITUDE, 5e3) + sine(harmonic, 15e3) + white(1e-6, 41)
    noise = 1e-12 * (512 - 7 - 15) * 2 / LENGTH
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (harmonic ** 2 / 2 + noise))
    assert spectrum.sndr_db(sequence, FS, 5e3, BAND) == pytest.approx(expected, abs=0.2)
    assert expected == pytest.approx(60.0, abs=0.1)


def test_third_harmonic_out_of_band_is_not_counted():
    sequence = sine(AMPLITUDE, 8e3) + sine(AMPLITUDE * 1e-3, 24e3) + white(1e-6, 42)
    assert spectrum.sndr_db(sequence, FS, 8e3, BAND) > 95.0


# TONE AND RECORD RULES

def test_tone_too_close_to_dc_fails():
    # At 2^16 samples the 1 kHz tone sits at bin 12.8, and its lobe reaches into the DC lobe.
    sequence = sine(AMPLITUDE, TONE, 2 ** 16) + white(1e-4, 51, 2 ** 16)
    with pytest.raises(SpectrumError, match="DC"):
        spectrum.sndr_db(sequence, FS, TONE, BAND)


def test_tone_too_close_to_band_edge_fails():
    sequence = sine(AMPLITUDE, 19.9e3) + white(1e-4, 52)
    with pytest.raises(SpectrumError, match="band edge"):
        spectrum.sndr_db(sequence, FS, 19.9e3, BAND)


def test_stated_tone_away_from_the_peak_fails():
    sequence = sine(AMPLITUDE, TONE) + white(1e-4, 53)
    with pytest.raises(SpectrumError, match="largest bin"):
        spectrum.sndr_db(sequence, FS, 2 * TONE, BAND)


@pytest.mark.parametrize("length", [3 * 2 ** 15, 512])
def test_bad_record_length_fails(length):
    sequence = sine(AMPLITUDE, TONE, length) + white(1e-4, 54, length)
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(sequence, FS, TONE, BAND)


def test_band_above_nyquist_fails():
    with pytest.raises(SpectrumError, match="fs/2"):
        spectrum.inband_noise_power(white(1e-4, 55), FS, TONE, FS)


@pytest.mark.parametrize("sequence", [
    np.array([]),
    np.ones((2, LENGTH // 2)),
    "not numbers",
])
def test_bad_sequence_fails(sequence):
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(sequence, FS, TONE, BAND)


def test_nan_fails_in_sndr():
    sequence = sine(AMPLITUDE, TONE) + white(1e-4, 56)
    sequence[1000] = np.nan
    with pytest.raises(SpectrumError, match="finite"):
        spectrum.sndr_db(sequence, FS, TONE, BAND)


# LINEARIZED PREDICTION

def closed_form_second_order(variance, band_hz):
    # |1 - z^-1|^4 = 16 sin^4(omega/2), and the integral of sin^4 is 3t/8 - sin(2t)/4 + sin(4t)/32.
    half = math.pi * band_hz / FS
    integral = 3 * half / 8 - math.sin(2 * half) / 4 + math.sin(4 * half) / 32
    return variance * 32 / math.pi * integral


@pytest.mark.parametrize("band_hz", [BAND, WIDE_BAND])
def test_unity_gain_matches_closed_form(band_hz):
    predicted = spectrum.linearized_qnoise_power(0.3, 1.0, FS, band_hz)
    assert predicted == pytest.approx(closed_form_second_order(0.3, band_hz), rel=0.01)


def test_lower_gain_raises_inband_noise():
    # In band, NTF_eff tends to (1 - z^-1)^2 / k, so halving k gives about four times the power.
    unity = spectrum.linearized_qnoise_power(0.3, 1.0, FS, BAND)
    half = spectrum.linearized_qnoise_power(0.3, 0.5, FS, BAND)
    assert half / unity == pytest.approx(4.0, rel=0.02)


def test_resonator_moves_the_zeros_into_the_band():
    # zeros at 20 kHz/sqrt(3), the in-band optimum of a second-order NTF, which lowers the band's
    # noise by 3.5 dB
    resonance = (2 * math.pi * BAND / math.sqrt(3) / FS) ** 2
    assert spectrum.ntf_power(math.sqrt(resonance), 1.0, resonance) < 1e-3 * spectrum.ntf_power(
        math.sqrt(resonance), 1.0, 0.0)
    plain = spectrum.linearized_qnoise_power(0.3, 1.0, FS, BAND)
    optimum = spectrum.linearized_qnoise_power(0.3, 1.0, FS, BAND, resonance)
    assert 10 * math.log10(plain / optimum) == pytest.approx(3.52, abs=0.05)


@pytest.mark.parametrize("variance, gain", [(0.3, 1.5), (0.3, 0.0), (0.3, -1.0), (0.0, 1.0), (math.nan, 1.0)])
def test_bad_prediction_inputs_fail(variance, gain):
    with pytest.raises(SpectrumError):
        spectrum.linearized_qnoise_power(variance, gain, FS, BAND)


def test_quantizer_gain_of_a_sign_on_gaussian_input():
    # E|y| / E[y^2] = sqrt(2/pi) / s for a zero-mean Gaussian of deviation s.
    y = 2.0 * np.random.default_rng(61).standard_normal(100000)
    v = np.where(y >= 0, 1.0, -1.0)
    assert spectrum.quantizer_gain(v, y) == pytest.approx(math.sqrt(2 / math.pi) / 2.0, rel=0.01)


def test_quantizer_gain_with_swapped_sign_fails():
    y = np.random.default_rng(62).standard_normal(1000)
    with pytest.raises(SpectrumError, match="sign"):
        spectrum.quantizer_gain(-np.sign(y), y)


@pytest.mark.parametrize("v, y", [
    (np.ones(10), np.ones(11)),
    (np.ones(10), np.zeros(10)),
    (np.array([]), np.array([])),
    (np.array([1.0, np.nan]), np.array([1.0, 1.0])),
])
def test_bad_quantizer_gain_inputs_fail(v, y):
    with pytest.raises(SpectrumError):
        spectrum.quantizer_gain(v, y)


# COMPARISONS

def test_abs_error_db_is_the_same_in_both_orders():
    assert spectrum.abs_error_db(2e-9, 1e-9) == pytest.approx(10 * math.log10(2), rel=1e-9)
    assert spectrum.abs_error_db(1e-9, 2e-9) == pytest.approx(10 * math.log10(2), rel=1e-9)


def test_abs_error_pct_is_the_same_above_and_below_the_reference():
    assert spectrum.abs_error_pct(1.1e-3, 1e-3) == pytest.approx(10.0, rel=1e-9)
    assert spectrum.abs_error_pct(0.9e-3, 1e-3) == pytest.approx(10.0, rel=1e-9)


def test_abs_error_pct_divides_by_the_reference():
    assert spectrum.abs_error_pct(1e-3, 1.25e-3) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("function", [spectrum.abs_error_db, spectrum.abs_error_pct])
@pytest.mark.parametrize("first, second", [
    (0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -2.0), (math.nan, 1.0), (1.0, math.inf),
])
def test_comparison_refuses_non_positive_or_non_finite(function, first, second):
    with pytest.raises(SpectrumError):
        function(first, second)


# FILES

def test_read_sequence():
    values = spectrum.read_sequence(os.path.join(CASES, "spectrum_good.txt"))
    assert values.tolist() == [1.0, -1.0, 1.0, 0.25, -1.5e-3]


@pytest.mark.parametrize("name, message", [
    ("spectrum_missing.txt", "no such file"),
    ("spectrum_garbled.txt", "not a number"),
    ("spectrum_two_columns.txt", "fields"),
    ("spectrum_nan.txt", "not finite"),
    ("spectrum_empty.txt", "no values"),
])
def test_bad_sequence_file_fails(name, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.read_sequence(os.path.join(CASES, name))
