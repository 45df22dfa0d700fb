import os
import sys

import shutil

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SWNET = os.path.join(os.path.dirname(__file__), "..", "cells", "swnet.sp")
G = 4e-4
PERIOD = 195.3125e-9
VDD = 1.2
STEP = 0.5e-9


# SYNTHETIC RUNS

def clock_p1(time):
    phase = np.mod(time, PERIOD)
    return np.where((phase > 0.5e-9) & (phase < 90e-9), VDD, 0.0)


def loop_run(stream, inputs, x1=None, cycles_reset=4, vref=0.8):
    """A run whose dout carries stream[n] from the n-th counted fall of p1 on."""
    count = len(stream) + cycles_reset + 1
    time = np.arange(0, count * PERIOD, STEP)
    cycle = np.floor((time - 90e-9) / PERIOD).astype(int) - cycles_reset
    index = np.clip(cycle, 0, len(stream) - 1)
    dout = np.where(np.asarray(stream)[index] > 0, VDD, 0.0)
    dout[cycle < 0] = 0.0
    held = np.zeros_like(time) if x1 is None else np.asarray(x1)[np.clip(cycle + 1, 0, len(stream) - 1)]
    wave = {
        "time": time,
        "p1": clock_p1(time),
        "rst": np.where(time < cycles_reset * PERIOD - 3e-9, VDD, 0.0),
        "dout": dout,
        "inp_s": np.full_like(time, 0.55 + inputs * vref / 2),
        "inn_s": np.full_like(time, 0.55 - inputs * vref / 2),
        "vrefp_s": np.full_like(time, 0.55 + vref / 2),
        "vrefn_s": np.full_like(time, 0.55 - vref / 2),
        "xdut.x1p": 0.55 + held / 2,
        "xdut.x1n": 0.55 - held / 2,
        "xdut.x2p": np.full_like(time, 0.55),
        "xdut.x2n": np.full_like(time, 0.55),
        "xdut.v1p": np.full_like(time, 0.35),
        "xdut.v1n": np.full_like(time, 0.35),
    }
    # the chop clock toggles once a cycle, before p1, and rests in state 1 through the reset
    chop = np.floor(time / PERIOD).astype(int) - cycles_reset
    second = (chop >= 0) & (chop % 2 == 0)
    wave["xdut.ch1"] = np.where(second, 0.0, VDD)
    wave["xdut.ch2"] = np.where(second, VDD, 0.0)
    return wave


def write_run(path, wave, names):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


# CONVERT

def test_mean_error_is_zero_for_a_matching_stream():
    figures = measure.convert_figures(loop_run([1, 1, 1, -1] * 64, 0.5), G)
    assert figures["bits_mean_fs"] == pytest.approx(0.5)
    assert figures["input_fs"] == pytest.approx(0.5)
    assert figures["mean_error_fs"] == pytest.approx(0.0, abs=1e-9)
    assert figures["decisions"] == 256


@pytest.mark.parametrize("stream, error", [([1] * 256, 0.5), ([1, -1] * 128, 0.5), ([1, 1, -1, -1] * 64, 0.5),
                                           ([-1] * 256, 1.5)])
def test_mean_error_is_absolute_for_both_signs(stream, error):
    assert measure.convert_figures(loop_run(stream, 0.5), G)["mean_error_fs"] == pytest.approx(error)


def test_convert_counts_only_decisions_after_reset():
    stream = [1, 1, 1, -1] * 64
    wave = loop_run(stream, 0.5)
    # a stuck-high dout during the reset must not be counted
    wave["dout"][wave["rst"] > 0.6] = VDD
    assert measure.convert_figures(wave, G)["bits_mean_fs"] == pytest.approx(0.5)


def test_convert_needs_256_decisions():
    with pytest.raises(measure.MeasureError, match="decisions"):
        measure.convert_figures(loop_run([1, -1] * 100, 0.0), G)


def test_convert_reads_its_file(tmp_path):
    names = measure.BENCHES["convert"][1]
    write_run(tmp_path / "convert.txt", loop_run([1, 1, 1, -1] * 64, 0.5), names)
    wave = measure.read_waveforms(str(tmp_path / "convert.txt"), names)
    assert measure.convert_figures(wave, G)["mean_error_fs"] == pytest.approx(0.0, abs=1e-9)


# SWING

def kicked_run(settled, kick):
    """x1 holds `settled` (in Vref) through p1 and reads `kick` from p2 until just after p1 rises."""
    wave = loop_run([1, -1] * 128, 0.0)
    time = wave["time"]
    phase = np.mod(time, PERIOD)
    x1 = np.where((phase > 2e-9) & (phase < 95e-9), settled, kick) * 0.8
    wave["xdut.x1p"] = 0.55 + x1 / 2
    wave["xdut.x1n"] = 0.55 - x1 / 2
    return wave


def test_swing_samples_the_settled_output_at_the_fall_of_p1():
    # the 1 Vref spike must not be seen; sampling at the rise of p1 would give 1.0
    figures = measure.swing_figures(kicked_run(0.3, 1.0), G)
    assert figures["ota1_peak_ratio"] == pytest.approx(0.3)
    assert figures["x1p_max_v"] == pytest.approx(0.55 + 0.4)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2), (0.4, -0.2), (-0.2, 0.4)])
def test_swing_peak_is_the_largest_magnitude_in_either_order(first, second):
    wave = loop_run([1, -1] * 128, 0.0, x1=[first * 0.8] * 100 + [second * 0.8] * 156)
    assert measure.swing_figures(wave, G)["ota1_peak_ratio"] == pytest.approx(0.4)


# WAKE

def wake_run(tau_bias, tau_cm, valid_at, disturbance=0.0):
    time = np.arange(0, 12e-6, STEP)
    start = 1e-6
    on = time >= start
    elapsed = np.where(on, time - start, 0.0)
    common = 0.55 - 0.3 * np.exp(-elapsed / tau_cm) * on
    common = common + disturbance * ((time > 4e-6) & (time < 4.3e-6))
    return {
        "time": time,
        "p1": clock_p1(time),
        "en": np.where(on, VDD, 0.0),
        "valid": np.where(time >= start + valid_at, VDD, 0.0),
        "ibias": 2.5e-6 * (1 - np.exp(-elapsed / tau_bias)) * on,
        "idda": np.where(on, 100e-6, 10e-9),
        "vdda": np.full_like(time, VDD),
        "xdut.x1p": common + 0.05,
        "xdut.x1n": common - 0.05,
        "xdut.x2p": np.full_like(time, 0.55),
        "xdut.x2n": np.full_like(time, 0.55),
        "xdut.ch1": np.where(np.floor(time / PERIOD) % 2 == 0, VDD, 0.0),
        "xdut.ch2": np.where(np.floor(time / PERIOD) % 2 == 0, 0.0, VDD),
    }


def test_wake_settling_times_have_known_answers():
    figures = measure.wake_figures(wake_run(0.2e-6, 0.5e-6, 6.6e-6))
    # 1% of an exponential is reached after ln(100) time constants, read at the next fall of p1
    assert np.log(100) * 0.2 <= figures["bias_settle_us"] <= np.log(100) * 0.2 + PERIOD * 1e6
    # 10 mV of a 300 mV step: ln(30) time constants, rounded up to the next fall of p1
    assert np.log(30) * 0.5 <= figures["cm1_settle_us"] <= np.log(30) * 0.5 + PERIOD * 1e6
    assert figures["valid_us"] == pytest.approx(6.6, abs=0.001)
    assert figures["bias_final_ua"] == pytest.approx(2.5, rel=1e-3)
    # 100 uA at 1.2 V from en to valid
    assert figures["wake_energy_nj"] == pytest.approx(100e-6 * VDD * 6.6e-6 * 1e9, rel=1e-3)


def test_wake_counts_the_last_time_the_band_is_left():
    figures = measure.wake_figures(wake_run(0.2e-6, 0.5e-6, 6.6e-6, disturbance=0.05))
    assert figures["cm1_settle_us"] == pytest.approx(3.3, abs=PERIOD * 1e6)


def test_wake_without_valid_fails():
    wave = wake_run(0.2e-6, 0.5e-6, 6.6e-6)
    wave["valid"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="valid"):
        measure.wake_figures(wave)


def restart_run(valid_at, early_valid=False):
    """en high at 1 us, low from 2.6 to 3.0 us, high again; pd follows it with the sequencer's delay."""
    wave = wake_run(0.2e-6, 0.5e-6, 1.0e-6)
    time = wave["time"]
    wave["en"] = np.where((time >= 1e-6) & ((time < 2.6e-6) | (time >= 3e-6)), VDD, 0.0)
    wave["pd"] = np.where(((time >= 1.4e-6) & (time < 2.6e-6)) | (time >= 3.4e-6), 0.0, VDD)
    wave["valid"] = np.where(time >= 3e-6 + valid_at, VDD, 0.0)
    if early_valid:
        wave["valid"] = np.where((time >= 2.2e-6) & (time < 2.6e-6), VDD, wave["valid"])
    return wave


def test_restart_counts_from_the_last_rise_of_en():
    figures = measure.wake_restart_figures(restart_run(4.6e-6))
    assert figures["valid_us"] == pytest.approx(4.6, abs=0.001)
    assert figures["pd_restart_ratio"] == pytest.approx(1.0)
    assert figures["early_valid_ratio"] == pytest.approx(0.0)
    assert figures["valid_after_settled_us"] == pytest.approx(4.6 - figures["cm1_settle_us"], abs=0.001)


def test_restart_catches_a_valid_before_the_last_rise_of_en():
    assert measure.wake_restart_figures(restart_run(4.6e-6, early_valid=True))["early_valid_ratio"] == 1.0


def test_restart_catches_pd_left_low():
    wave = restart_run(4.6e-6)
    wave["pd"] = np.where(wave["time"] >= 1.4e-6, 0.0, VDD)
    assert measure.wake_restart_figures(wave)["pd_restart_ratio"] == 0.0


def test_restart_without_a_second_rise_fails():
    wave = restart_run(4.6e-6)
    wave["en"] = np.where(wave["time"] >= 1e-6, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="rise again"):
        measure.wake_restart_figures(wave)


def stopped_run(clocks_at, valid_after, pd_release=None):
    """en high at 1 us with p1 held high until clocks_at; valid valid_after past the first fall of p1."""
    wave = wake_run(0.2e-6, 0.5e-6, 1.0e-6)
    time = wave["time"]
    wave["p1"] = np.where(time < clocks_at, VDD, clock_p1(time))
    first_fall = (np.ceil((clocks_at - 90e-9) / PERIOD) + 90e-9 / PERIOD) * PERIOD
    release = first_fall + 0.4e-6 if pd_release is None else pd_release
    wave["pd"] = np.where(time >= release, 0.0, VDD)
    wave["valid"] = np.where(time >= first_fall + valid_after, VDD, 0.0)
    wave["idda"] = np.where(time < clocks_at, 10e-9, 100e-6)
    return wave, first_fall


def test_stopped_counts_from_the_first_fall_of_p1():
    wave, first_fall = stopped_run(3e-6, 4.6e-6)
    figures = measure.wake_stopped_figures(wave)
    assert figures["valid_us"] == pytest.approx(4.6, abs=0.001)
    assert figures["valid_after_en_us"] == pytest.approx(4.6 + (first_fall - 1e-6) * 1e6, abs=0.001)
    assert figures["pd_stopped_ratio"] == pytest.approx(1.0)
    assert figures["stopped_current_ua"] == pytest.approx(0.01, rel=1e-3)
    assert figures["early_valid_ratio"] == pytest.approx(0.0)


def test_stopped_catches_pd_released_without_clocks():
    wave, _ = stopped_run(3e-6, 4.6e-6, pd_release=2e-6)
    assert measure.wake_stopped_figures(wave)["pd_stopped_ratio"] == 0.0


def test_stopped_without_clocks_fails():
    wave, _ = stopped_run(3e-6, 4.6e-6)
    wave["p1"][:] = VDD
    wave["p1"][0] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.wake_stopped_figures(wave)


def test_settle_fails_when_the_end_is_outside_the_band():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.0, 0.1)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_waveforms(str(tmp_path / "absent.txt"), ["time"])


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "short_row_wrdata.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(os.path.join(CASES, case), ["time", "p1"])


def test_repeated_time_keeps_the_last_row(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time p1\n 0 0\n 1e-9 0.5\n 1e-9 0.6\n 2e-9 1.2\n")
    wave = measure.read_waveforms(str(path), ["time", "p1"])
    assert list(wave["time"]) == [0, 1e-9, 2e-9]
    assert list(wave["p1"]) == [0, 0.6, 1.2]


@pytest.mark.parametrize("text", [" time p1\n 0 0\n 2e-9 0.5\n 1e-9 0.6\n", " time p1\n 1e-9 0\n 1e-9 0.5\n"])
def test_time_running_backwards_or_standing_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(str(path), ["time", "p1"])


def test_missing_column_fails(tmp_path):
    names = ["time", "p1", "rst"]
    write_run(tmp_path / "run.txt", loop_run([1] * 256, 0.0), names)
    with pytest.raises(measure.MeasureError, match="missing columns dout"):
        measure.read_waveforms(str(tmp_path / "run.txt"), names + ["dout"])


def test_main_fails_without_a_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "convert"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(SWNET, tmp_path / "cells.spice")
    write_run(tmp_path / "convert.txt", loop_run([1, 1, 1, -1] * 64, 0.5), measure.BENCHES["convert"][1])
    assert measure.main(["measure.py", "convert"]) == 0
    assert "bits_mean_fs = 0.5\n" in capsys.readouterr().out


# LOOP EQUATIONS

def ideal_loop(inputs, k1=0.2, k2=0.5, g=G, dead_second=False):
    x1 = np.zeros(len(inputs))
    x2 = np.zeros(len(inputs))
    stream = np.zeros(len(inputs))
    for n, u in enumerate(inputs):
        stream[n] = 1.0 if u + 10 * x1[n] + 10 * x2[n] >= 0 else -1.0
        if n + 1 < len(inputs):
            x1[n + 1] = x1[n] + k1 * (u - stream[n]) - g * x2[n]
            x2[n + 1] = 0.0 if dead_second else x2[n] + k2 * x1[n]
    return stream, x1, x2


def tone(count=256):
    return 0.5 * np.sin(2 * np.pi * np.arange(count) / count)


def test_ideal_loop_breaks_no_equation():
    inputs = tone()
    assert measure.equation_misses(inputs, *ideal_loop(inputs), G) == (0, 0, 0)


# g*x2 is far below the band at the design's g, so the resonator's term is tested at 0.3.
@pytest.mark.parametrize("built, checked", [(0.3, 0.0), (0.3, -0.3), (0.3, 0.6), (-0.3, 0.3)])
def test_resonator_term_is_held_with_its_sign_and_size(built, checked):
    inputs = tone()
    run = ideal_loop(inputs, g=built)
    assert measure.equation_misses(inputs, *run, built)[0] == 0
    assert measure.equation_misses(inputs, *run, checked)[0] > 20


def test_dead_second_integrator_is_caught():
    inputs = tone()
    miss1, miss2, sign = measure.equation_misses(inputs, *ideal_loop(inputs, dead_second=True), G)
    assert miss1 == 0
    assert miss2 > 100


def test_doubled_first_integrator_gain_is_caught():
    inputs = tone()
    miss1, miss2, sign = measure.equation_misses(inputs, *ideal_loop(inputs, k1=0.4), G)
    assert miss1 > 100


# A 10 mV OTA1 offset, chopped once a cycle before p1, puts 1.8 times 10 mV of alternating sign on each sampled
# step of x1 (0.8 V reference).
CHOP_ALTERNATION = 1.8 * 10e-3 / 0.8


def chopped(x1):
    sign = np.where(np.arange(len(x1)) % 2 == 0, 0.5, -0.5)
    return x1 + CHOP_ALTERNATION * sign


def test_chopper_alternation_is_no_miss():
    inputs = tone()
    stream, x1, x2 = ideal_loop(inputs)
    assert np.max(np.abs(np.diff(chopped(x1) - x1))) > measure.STEP_TOLERANCE
    assert measure.equation_misses(inputs, stream, chopped(x1), x2, G) == (0, 0, 0)


def test_doubled_gain_is_caught_under_chopper_alternation():
    inputs = tone()
    stream, x1, x2 = ideal_loop(inputs, k1=0.4)
    assert measure.equation_misses(inputs, stream, chopped(x1), x2, G)[0] > 100


def test_wrong_decisions_are_counted():
    inputs = tone()
    stream, x1, x2 = ideal_loop(inputs)
    total = inputs + 10 * x1 + 10 * x2
    clear = np.where(np.abs(total) > 1.0)[0][:5]
    stream[clear] = -stream[clear]
    assert measure.equation_misses(inputs, stream, x1, x2, G)[2] == 5


# CYCLE COUNT

def stepped_run(inputs, stream, x1, x2, cycles_reset=4, vref=0.8):
    """A run whose sampled states are x1[n] and x2[n] at the n-th counted fall of p1.

    The states step 50 ns after each fall, as the integrators do in p2, so that no sample lies on a step.
    """
    wave = loop_run(stream, inputs, cycles_reset=cycles_reset, vref=vref)
    time = wave["time"]
    cycle = np.floor((time - 140e-9) / PERIOD).astype(int) - cycles_reset + 1
    index = np.clip(cycle, 0, len(stream) - 1)
    for name, states in (("x1", x1), ("x2", x2)):
        held = np.asarray(states)[index] * vref
        wave[f"xdut.{name}p"] = 0.55 + held / 2
        wave[f"xdut.{name}n"] = 0.55 - held / 2
    return wave


def test_chop_phases_alternate_from_a_fixed_state():
    figures = measure.loop_bench_figures(loop_bench_run()[0], G, cycles=40)
    assert figures["chop_first_state"] == 2
    assert figures["chop_repeats"] == 0
    assert figures["chop_both_high_ratio"] == 0


def test_chop_phases_both_high_are_seen():
    wave = loop_bench_run()[0]
    wave["xdut.ch2"][:10] = 0.7 * VDD
    assert measure.loop_bench_figures(wave, G, cycles=40)["chop_both_high_ratio"] == pytest.approx(0.7)


def test_held_chop_clock_repeats_every_cycle():
    wave = loop_bench_run()[0]
    wave["xdut.ch1"][:] = VDD
    wave["xdut.ch2"][:] = 0.0
    figures = measure.loop_bench_figures(wave, G, cycles=40)
    assert figures["chop_first_state"] == 1
    assert figures["chop_repeats"] == 39


# CHOPPER

def offset_loop(count, offset, chopped, inputs=-0.375, k1=0.2, vref=0.8):
    """The ideal loop with OTA1's offset in each step: k1*Vos unchopped, (2 - k1)*s*Vos chopped."""
    sign = np.where(np.arange(count) % 2 == 0, -1.0, 1.0)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    stream = np.zeros(count)
    for n in range(count):
        stream[n] = 1.0 if inputs + 10 * x1[n] + 10 * x2[n] >= 0 else -1.0
        if n + 1 < count:
            error = (2 - k1) * sign[n] * offset if chopped else k1 * offset
            x1[n + 1] = x1[n] + k1 * (inputs - stream[n]) - G * x2[n] + error / vref
            x2[n + 1] = x2[n] + 0.5 * x1[n]
    wave = stepped_run(inputs, stream, x1, x2)
    if not chopped:
        wave["xdut.ch1"][:] = VDD
        wave["xdut.ch2"][:] = 0.0
    return wave


def test_chopped_offset_is_seen_in_the_alternation_only():
    figures = measure.chopper_figures(offset_loop(41, 3e-3, chopped=True), G, cycles=41)
    assert figures["steps"] == 40
    assert figures["ota1_offset_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["residual_offset_mv"] < 0.01


def test_unchopped_offset_is_left_in_the_steps():
    figures = measure.chopper_figures(offset_loop(41, 3e-3, chopped=False), G, cycles=41)
    assert figures["ota1_offset_mv"] == 0
    assert figures["residual_offset_mv"] == pytest.approx(3.0, rel=1e-3)


def loop_bench_run(count=40, inputs=-0.375, dead_second=False):
    stream, x1, x2 = ideal_loop(np.full(count, inputs), dead_second=dead_second)
    return stepped_run(inputs, stream, x1, x2), x1


def test_loop_bench_holds_an_ideal_loop_over_40_cycles():
    wave, x1 = loop_bench_run()
    figures = measure.loop_bench_figures(wave, G, cycles=40)
    assert figures["decisions"] == 40
    assert figures["input_fs"] == pytest.approx(-0.375)
    assert figures["equation_misses"] == 0
    assert figures["x2_step_mean"] == pytest.approx(np.mean(np.abs(0.5 * x1[:-1])), rel=1e-6)
    assert figures["x2_step_mean"] > 0.05


def test_loop_bench_catches_a_dead_second_integrator_in_40_cycles():
    wave, x1 = loop_bench_run(dead_second=True)
    figures = measure.loop_bench_figures(wave, G, cycles=40)
    assert figures["integrator1_misses"] == 0
    assert figures["integrator2_misses"] >= 30
    assert figures["x2_step_mean"] == pytest.approx(0.0, abs=1e-9)


def test_cycle_count_takes_only_the_first_decisions():
    # 40 decisions at half scale, then 20 at -1 FS that a longer count would see
    wave = loop_run([1, 1, 1, -1] * 10 + [-1] * 20, 0.5)
    assert measure.convert_figures(wave, G, cycles=40)["bits_mean_fs"] == pytest.approx(0.5)
    assert measure.convert_figures(wave, G, cycles=60)["bits_mean_fs"] == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError, match="only 61 decisions"):
        measure.convert_figures(wave, G)


def test_main_takes_the_cycle_count(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(SWNET, tmp_path / "cells.spice")
    write_run(tmp_path / "loop.txt", loop_bench_run()[0], measure.BENCHES["loop"][1])
    assert measure.main(["measure.py", "loop", "--cycles", "40"]) == 0
    out = capsys.readouterr().out
    assert "decisions = 40\n" in out
    assert "equation_misses = 0\n" in out
    assert measure.main(["measure.py", "loop"]) == 1
    assert "only 41 decisions after the reset, 256 needed" in capsys.readouterr().err


def test_main_fails_without_a_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    write_run(tmp_path / "loop.txt", loop_bench_run()[0], measure.BENCHES["loop"][1])
    assert measure.main(["measure.py", "loop", "--cycles", "40"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_main_reads_the_command_bench_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", SWNET)
    write_run(tmp_path / "loop.txt", loop_bench_run()[0], measure.BENCHES["loop"][1])
    assert measure.main(["measure.py", "loop", "--cycles", "40"]) == 0


@pytest.mark.parametrize("arguments", [["loop", "--cycles", "forty"], ["loop", "--cycles", "4.5"],
                                       ["loop", "--cycles", "0"], ["loop", "--cycles", "-40"],
                                       ["loop", "--cycles"], ["wake", "--cycles", "40"], ["loops"]])
def test_garbled_arguments_fail(arguments):
    with pytest.raises(SystemExit) as failure:
        measure.main(["measure.py"] + arguments)
    assert failure.value.code == 2


def test_print_figures(capsys):
    assert measure.print_figures("convert", {"mean_error_fs": 0.0125, "decisions": 256.0}) == 0
    assert capsys.readouterr().out == "mean_error_fs = 0.0125\ndecisions = 256\n"
    assert measure.print_figures("convert", {"mean_error_fs": float("nan")}) == 1
