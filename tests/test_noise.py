import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import blocks  # noqa: E402
import noise  # noqa: E402

FS = 5.12e6
FREQUENCY = np.geomspace(20, 5.2e6, 600)


def test_white_noise_passes_the_chopper_unchanged():
    density = np.full_like(FREQUENCY, 1e-16)
    chopped = blocks.chopped_psd((FREQUENCY, density), FS, FREQUENCY[FREQUENCY < 1e6])
    assert chopped == pytest.approx(1e-16, rel=1e-9)


def test_flicker_noise_leaves_the_band():
    density = 1e-16 * (1 + 1e5 / FREQUENCY)
    figures = noise.figures(FREQUENCY, density, FS)
    # unchopped: white plus 1e-11 V^2 ln(1000) of flicker; chopped: white twice, once folded from fs
    assert figures["ota1_noise_unchopped_uv"] == pytest.approx(1e6 * np.sqrt(1e-16 * 19980 + 1e-11 * np.log(1000)),
                                                              rel=0.01)
    assert figures["ota1_noise_uv"] == pytest.approx(1e6 * np.sqrt(2 * 1e-16 * 19980), rel=0.05)
    assert figures["ota1_white_nv"] == pytest.approx(10 * np.sqrt(1.1), rel=0.01)


def test_square_wave_weights_add_up():
    weights = [2 * (2 / (np.pi * k)) ** 2 for k in range(1, 100001, 2)]
    assert sum(weights) == pytest.approx(1.0, rel=1e-4)
