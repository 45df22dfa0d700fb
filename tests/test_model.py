import math
import os
import sys
from dataclasses import replace

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402
import demwake  # noqa: E402
import run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FS = 5.12e6


def fitted_loop():
    """A loop with gains, settling and noise of the size that the tt fit gives, typed in here."""
    return replace(demwake.ideal(),
                   ota1=demwake.Gain(316.0, 0.05, -0.13), ota2=demwake.Gain(282.0, 0.02, -0.15),
                   settling=1e-4, offset=2.44e-3)


def swing_tone(cycles=256):
    """The swing bench's stimulus: -3 dBFS at 20 kHz, in units of vref."""
    return demwake.tone(cycles, FS, 20e3, 10 ** (-3 / 20))


# GAIN

def test_gain_polynomial():
    gain = demwake.Gain(300.0, 0.1, -0.2)
    assert gain(0.0) == 300.0
    assert gain(0.5) == pytest.approx(300.0 * (1 + 0.05 - 0.05))
    assert gain(-0.5) == pytest.approx(300.0 * (1 - 0.05 - 0.05))


def test_gain_outside_polynomial_fails():
    with pytest.raises(ValueError):
        demwake.Gain(300.0, 0.0, -10.0)(0.5)


# INTEGRATOR

def test_integrator_ideal_step():
    assert demwake.integrate(0.1, 0.5, 0.2, demwake.Gain(), 0.8) == pytest.approx(0.2)


def test_integrator_constant_gain_closed_form():
    # Ci*(x' + x'/A) = Ci*(x + x/A) + Cs*(q - x'/A) with constant A
    x, q, k, a = 0.1, 0.5, 0.2, 100.0
    expected = (x * (1 + 1 / a) + k * q) / (1 + (1 + k) / a)
    assert demwake.integrate(x, q, k, demwake.Gain(a), 0.8) == pytest.approx(expected, rel=1e-12)


def test_integrator_finite_gain_loses_charge_both_ways():
    gain = demwake.Gain(100.0)
    up = demwake.integrate(0.0, 1.0, 0.2, gain, 0.8)
    down = demwake.integrate(0.0, -1.0, 0.2, gain, 0.8)
    assert 0.19 < up < 0.2 and -0.2 < down < -0.19


# LOOP

def test_ideal_loop_mean_follows_input():
    run_ = demwake.simulate(demwake.ideal(), np.full(4096, 0.5))
    assert abs(run_["v"].mean() - 0.5) < 0.005


def test_ideal_loop_negative_input():
    run_ = demwake.simulate(demwake.ideal(), np.full(4096, -0.375))
    assert abs(run_["v"].mean() + 0.375) < 0.005


def test_ideal_loop_obeys_difference_equations():
    loop = demwake.ideal()
    u = swing_tone(512)
    run_ = demwake.simulate(loop, u)
    assert loop.g == pytest.approx(4e-4)
    assert np.allclose(np.diff(run_["x1"]), loop.k1 * (u[:-1] - run_["v"][:-1]) - loop.g * run_["x2"][:-1])
    assert np.allclose(np.diff(run_["x2"]), loop.k2 * run_["x1"][:-1])
    y = u + 10 * run_["x1"] + 10 * run_["x2"]
    assert np.array_equal(np.where(y >= 0, 1.0, -1.0), run_["v"])


def test_weights_from_capacitors():
    loop = demwake.ideal()
    assert loop.k1 == pytest.approx(0.2)
    assert loop.k2 == pytest.approx(0.5)
    assert loop.cf1 / loop.cf0 == pytest.approx(10) and loop.cf2 / loop.cf0 == pytest.approx(10)


def test_without_removes_one_term_only():
    loop = fitted_loop()
    loop = replace(loop, noise=demwake.Noise(ota1_psd=((10.0, 1e6), (1e-15, 1e-15)), sample1_variance=1e-9))
    bare = demwake.without(loop, "ktc")
    assert bare.noise.sample1_variance == 0 and bare.noise.ota1_psd == loop.noise.ota1_psd
    assert demwake.without(loop, "gain").ota1 == demwake.Gain()
    assert demwake.without(loop, "gain").settling == loop.settling
    with pytest.raises(ValueError):
        demwake.without(loop, "flicker")


# NOISE

def test_ktc_variance_known_answer():
    # 2kT/C on 1 pF at 300 K: 8.28e-9 V^2
    assert demwake.ktc_variance(1e-12, 300 - 273.15) == pytest.approx(2 * 1.380649e-23 * 300 / 1e-12)


def test_white_coloured_noise_variance():
    density = 4e-16  # V^2/Hz, one-sided, over 0..fs/2
    psd = ((1.0, FS), (density, density))
    sequence = demwake.coloured_noise(psd, 2 ** 16, FS, np.random.default_rng(3))
    assert np.var(sequence) == pytest.approx(density * FS / 2, rel=0.03)


def test_noise_doubled_density_doubles_variance():
    one = ((1.0, FS), (1e-16, 1e-16))
    two = ((1.0, FS), (2e-16, 2e-16))
    a = demwake.coloured_noise(one, 2 ** 14, FS, np.random.default_rng(5))
    b = demwake.coloured_noise(two, 2 ** 14, FS, np.random.default_rng(5))
    assert np.var(b) / np.var(a) == pytest.approx(2.0, rel=1e-9)


def test_noise_sources_independent():
    loop = replace(demwake.ideal(), noise=demwake.Noise(sample1_variance=1e-9, sample2_variance=2e-9,
                                                         ota1_psd=((1.0, FS), (1e-16, 1e-16))))
    full = demwake.noise_sequences(loop, 1024, 7)
    alone = demwake.noise_sequences(demwake.without(loop, "ota1_noise"), 1024, 7)
    assert np.array_equal(full["e2"], alone["e2"])
    assert not np.array_equal(full["e1"], alone["e1"])
    again = demwake.noise_sequences(loop, 1024, 7)
    assert np.array_equal(full["e1"], again["e1"])


# AGREEMENT (design review DR5)

def test_agreement_copy_offset_by_1e4_reads_under_one_percent():
    """The recorded run is a copy of the model whose sampled x1 is offset by 1e-4 Vref."""
    loop = fitted_loop()
    u = swing_tone()
    recorded = demwake.simulate(loop, u)
    figures = run.agreement(loop, u, recorded["v"], recorded["x1"] + 1e-4, recorded["x2"])
    assert figures["ota1_rms_error_pct"] < 1.0


def test_agreement_copy_with_comparator_offset_1e4_reads_under_one_percent():
    """A copy whose comparator is offset by 1e-4 V makes its own bitstream; the replay follows it."""
    loop = fitted_loop()
    u = swing_tone()
    copy = demwake.simulate(replace(loop, offset=loop.offset + 1e-4), u, seed=2)
    figures = run.agreement(loop, u, copy["v"], copy["x1"], copy["x2"])
    assert figures["ota1_rms_error_pct"] < 1.0


def test_agreement_catches_doubled_k1():
    loop = fitted_loop()
    u = swing_tone()
    recorded = demwake.simulate(replace(loop, cs1=2 * loop.cs1), u)
    assert run.agreement(loop, u, recorded["v"], recorded["x1"], recorded["x2"])["ota1_rms_error_pct"] > 10


def test_agreement_error_is_absolute_both_ways():
    loop = demwake.ideal()
    u = swing_tone()
    recorded = demwake.simulate(loop, u)
    high = run.agreement(loop, u, recorded["v"], 1.2 * recorded["x1"], recorded["x2"])["ota1_rms_error_pct"]
    low = run.agreement(loop, u, recorded["v"], 0.7 * recorded["x1"], recorded["x2"])["ota1_rms_error_pct"]
    assert 0 < high < low and low > 10


def test_agreement_refuses_a_run_that_breaks_the_equations():
    with pytest.raises(run.RunError):
        run.refuse_misses({"equation_misses": 1.0})
    run.refuse_misses({"equation_misses": 0.0})


def test_replay_refuses_unequal_records():
    with pytest.raises(ValueError):
        demwake.replay(demwake.ideal(), np.zeros(10), np.ones(9), np.zeros(10))
    with pytest.raises(ValueError):
        demwake.replay(demwake.ideal(), np.zeros(10), np.ones(10), np.zeros(9))


def test_replay_carries_the_resonator():
    """A replay without x2 parts from the loop's own x1 by the resonator's drift."""
    loop = replace(demwake.ideal(), cg=0.1 * demwake.ideal().ci1)
    u = np.full(64, 0.25)
    recorded = demwake.simulate(loop, u)
    held = demwake.replay(loop, u, recorded["v"], recorded["x2"])
    assert np.allclose(held, recorded["x1"])
    assert not np.allclose(demwake.replay(loop, u, recorded["v"], np.zeros(64)), recorded["x1"], atol=1e-3)


# CAPACITORS FROM THE NETLIST

def test_capacitor_units_of_the_product():
    units = blocks.capacitor_units(os.path.join(os.path.dirname(__file__), "..", "cells", "swnet.sp"))
    assert len(units["cf2"]) == 10 and len(units["cf1"]) == 10
    assert set(units["cf0"]) == {(6.3, 6.3)}
    assert set(units) == set(blocks.CAPACITORS)


def test_capacitor_units_missing_subcircuit(tmp_path):
    path = tmp_path / "none.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.capacitor_units(str(path))


def test_capacitor_units_garbled_size(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.capacitor_units(os.path.join(CASES, "model_swnet_garbled.sp"))


def test_capacitor_units_unequal_sides():
    with pytest.raises(blocks.BlockError):
        blocks.capacitor_units(os.path.join(CASES, "model_swnet_unequal.sp"))


# FILES

def test_read_columns_good():
    data = blocks.read_columns(os.path.join(CASES, "model_gain_good.txt"), ["time", "vout1"])
    assert data["vout1"][1] == pytest.approx(-0.2)


@pytest.mark.parametrize("name", ["model_gain_garbled.txt", "model_gain_nan.txt", "model_gain_empty.txt",
                                  "model_gain_missing.txt"])
def test_read_columns_bad(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(os.path.join(CASES, name), ["time", "vout1"])


def test_read_columns_missing_column():
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(os.path.join(CASES, "model_gain_good.txt"), ["time", "vout3"])


# GAIN FIT

def synthetic_transfer(gain, offset, span, count=60, polarity=1.0):
    vout = np.linspace(-1.1 * span, 1.1 * span, count)
    vin = offset + vout / np.array([gain(v) for v in vout])
    return vin, polarity * vout


def test_fit_gain_known_answer():
    truth = demwake.Gain(316.0, 0.06, -0.13)
    vin, vout = synthetic_transfer(truth, 300e-6, 0.4)
    gain, fit = blocks.fit_gain(vin, vout, 0.4)
    assert gain.a0 == pytest.approx(316.0, rel=1e-6)
    assert gain.b1 == pytest.approx(0.06, abs=1e-6) and gain.b2 == pytest.approx(-0.13, abs=1e-6)
    assert fit["offset_v"] == pytest.approx(300e-6, rel=1e-6)


def test_fit_gain_factor_of_two():
    vin, vout = synthetic_transfer(demwake.Gain(158.0), 0.0, 0.4)
    gain, _ = blocks.fit_gain(vin, vout, 0.4)
    assert gain.a0 == pytest.approx(158.0, rel=1e-6)


def test_fit_gain_inverted_output():
    truth = demwake.Gain(316.0, 0.06, -0.13)
    vin, vout = synthetic_transfer(truth, 0.0, 0.4, polarity=-1.0)
    gain, fit = blocks.fit_gain(vin, vout, 0.4)
    assert fit["polarity"] == -1.0 and gain.a0 == pytest.approx(316.0, rel=1e-6)


def test_fit_gain_short_sweep_fails():
    vin, vout = synthetic_transfer(demwake.Gain(316.0), 0.0, 0.2)
    with pytest.raises(blocks.BlockError):
        blocks.fit_gain(vin, vout, 0.4)


def test_sampled_transfer_refuses_short_run():
    time = np.linspace(0, 50 * blocks.PERIOD, 100)
    with pytest.raises(blocks.BlockError):
        blocks.sampled_transfer(time, time, time)


# FOLDED NOISE

def test_folded_psd_white_images():
    # own white input noise S0 below fs/2, sampled output noise white S1 up to 3*fs: six images
    s0, s1 = 1e-16, 1e-17
    own = (np.array([20.0, FS / 2]), np.array([s0, s0]))
    sampled = (np.array([20.0, 3 * FS]), np.array([s1, s1]))
    grid, folded = blocks.folded_psd(own, sampled, FS)
    middle = (grid > 1e3) & (grid < 1e6)
    assert np.allclose(folded[middle], s0 + 6 * s1, rtol=1e-9)


def test_read_noise_short_spectrum_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(os.path.join(CASES, "model_noise_short.txt"), "onoise_spectrum", 0.9e9)


# BENCH OUTPUT

def test_print_figures_refuses_nan(capsys):
    with pytest.raises(run.RunError):
        run.print_figures({"sndr_db": math.nan})


# LEVEL SWEEP

def test_sweep_summary_known_answer():
    rows = [(-80, 9.0, ""), (-80, 10.0, ""), (-40, 51.0, ""), (-40, 50.0, ""), (-20, 70.5, ""), (-20, 70.0, ""),
            (-3, 84.0, ""), (-3, 85.0, ""), (-1, 82.0, ""), (-1, 80.0, "states beyond the fitted range"),
            (0, None, run.RUNAWAY), (0, None, run.RUNAWAY), (-100, None, run.NO_TONE), (-100, 1.0, "")]
    summary = run.sweep_summary(rows)
    assert summary["dynamic_range_db"] == pytest.approx(90.0)   # worse sign less the level: 89, 90, 90
    assert summary["peak_sndr_db"] == 84.0 and summary["peak_level_dbfs"] == -3.0
    assert summary["fit_limit_dbfs"] == -1.0 and summary["overload_dbfs"] == 0.0


def test_sweep_summary_worse_sign_in_either_order():
    first = run.sweep_summary([(-40, 50.0, ""), (-40, 52.0, ""), (-3, 80.0, ""), (-3, 83.0, "")])
    second = run.sweep_summary([(-40, 52.0, ""), (-40, 50.0, ""), (-3, 83.0, ""), (-3, 80.0, "")])
    assert first == second and first["peak_sndr_db"] == 80.0 and first["dynamic_range_db"] == 90.0


def test_sweep_point_runaway_is_marked():
    loop = replace(fitted_loop(), ota1=demwake.Gain(316.0, 0.0, -1.0))
    value, x1, _, note = run.sweep_point(loop, 3.0)
    assert value is None and not math.isfinite(x1) and note.startswith(run.RUNAWAY)


def test_sweep_point_tone_under_the_noise_is_no_overload():
    value, x1, _, note = run.sweep_point(fitted_loop(), -200.0)
    assert value is None and math.isnan(x1) and note.startswith(run.NO_TONE)
    assert math.isnan(run.sweep_summary([(-200, value, note), (-40, 50.0, ""), (-3, 80.0, "")])["overload_dbfs"])
