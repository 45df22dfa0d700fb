"""OTA1's input noise in the band, unchopped and as the chopper leaves it, from the stability bench's .noise.

ngspice has no periodic noise analysis, so the chopped figure is an estimate: the input noise density of
the holding OTA1, translated by the chop square wave's odd harmonics and folded once at fs, integrated
from 20 Hz to 20 kHz.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402

BAND = (20.0, 20e3)
WHITE_AT = 1e6


def figures(frequency, density, fs):
    band = np.geomspace(*BAND, 400)
    spectrum = (frequency, density)
    own = blocks.loglog(*spectrum)
    chopped = blocks.chopped_psd(spectrum, fs, band) + blocks.chopped_psd(spectrum, fs, fs - band)
    return {
        "ota1_noise_uv": 1e6 * np.sqrt(np.trapezoid(chopped, band)),
        "ota1_noise_unchopped_uv": 1e6 * np.sqrt(np.trapezoid(own(band), band)),
        "ota1_white_nv": 1e9 * np.sqrt(float(own(WHITE_AT))),
    }
