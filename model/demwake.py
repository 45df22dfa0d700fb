"""Cycle model of the Demwake modulator, built on the charge balance of its switched-capacitor integrators."""
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


# PARAMETERS

@dataclass(frozen=True)
class Gain:
    """Static OTA gain A(vo) = a0*(1 + b1*vo + b2*vo^2), vo in volts, differential."""
    a0: float = np.inf
    b1: float = 0.0
    b2: float = 0.0

    def __call__(self, vo):
        if np.isinf(self.a0):
            return np.inf
        gain = self.a0 * (1.0 + self.b1 * vo + self.b2 * vo * vo)
        if gain <= 0:
            raise ValueError(f"OTA gain {gain:.3g} at vo = {vo:.3f} V, outside the fitted polynomial")
        return gain


@dataclass(frozen=True)
class Noise:
    """Per-cycle noise in volts, differential: a folded power spectral density and kT/C variances."""
    ota1_psd: tuple = ()          # (frequency, V^2/Hz) of OTA1 referred to its input, folded into 0..fs/2
    ota2_psd: tuple = ()
    sample1_variance: float = 0.0  # p1 sampling of u on Cs1
    sample2_variance: float = 0.0  # p1 sampling of x1 on Cs2
    summer_variance: float = 0.0   # at the comparator input


@dataclass(frozen=True)
class Loop:
    vref: float = 0.8             # V, differential
    fs: float = 5.12e6
    cs1: float = 1.9e-12
    ci1: float = 9.5e-12
    cs2: float = 0.25e-12
    ci2: float = 0.5e-12
    cf0: float = 60e-15
    cf1: float = 600e-15
    cf2: float = 600e-15
    cg: float = 3.8e-15           # resonator, x2 into OTA1's input
    cg_sign: int = 1              # +1 crossed over, so that x1 falls with x2
    ota1: Gain = field(default_factory=Gain)
    ota2: Gain = field(default_factory=Gain)
    offset: float = 0.0           # V at the comparator input
    settling: float = 0.0         # residual share of the largest DAC step, |u - v| = 2
    noise: Noise = field(default_factory=Noise)
    temperature: float = 27.0     # C

    @property
    def k1(self):
        return self.cs1 / self.ci1

    @property
    def k2(self):
        return self.cs2 / self.ci2

    @property
    def g(self):
        return self.cg_sign * self.cg / self.ci1

    @property
    def summer(self):
        return self.cf0 + self.cf1 + self.cf2


def ideal():
    return Loop()


def without(loop, term):
    """The loop with one error term removed, for the budget."""
    if term == "ota1_noise":
        return replace(loop, noise=replace(loop.noise, ota1_psd=()))
    if term == "ota2_noise":
        return replace(loop, noise=replace(loop.noise, ota2_psd=()))
    if term == "ktc":
        return replace(loop, noise=replace(loop.noise, sample1_variance=0.0, sample2_variance=0.0,
                                           summer_variance=0.0))
    if term == "offset":
        return replace(loop, offset=0.0)
    if term == "settling":
        return replace(loop, settling=0.0)
    if term == "gain":
        return replace(loop, ota1=Gain(), ota2=Gain())
    raise ValueError(f"unknown term {term}")


# NOISE SEQUENCES

def coloured_noise(psd, count, fs, rng):
    """A real sequence whose one-sided spectral density follows psd, interpolated in log-log."""
    if not psd:
        return np.zeros(count)
    frequency, density = (np.asarray(column, dtype=float) for column in psd)
    bins = np.fft.rfftfreq(count, 1.0 / fs)
    shaped = np.zeros(bins.size)
    inside = bins > 0
    shaped[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density)))
    spectrum = np.fft.rfft(rng.standard_normal(count))
    # unit white noise has a one-sided density of 2/fs
    return np.fft.irfft(spectrum * np.sqrt(shaped * fs / 2.0), count)


def noise_sequences(loop, count, seed):
    """Each source from its own seeded generator, so that removing one leaves the others as they were."""
    ota1, ktc1, ota2, ktc2, summer = (np.random.default_rng(child)
                                      for child in np.random.SeedSequence(seed).spawn(5))
    noise = loop.noise
    return {
        "e1": coloured_noise(noise.ota1_psd, count, loop.fs, ota1)
        + np.sqrt(noise.sample1_variance) * ktc1.standard_normal(count),
        "e2": coloured_noise(noise.ota2_psd, count, loop.fs, ota2)
        + np.sqrt(noise.sample2_variance) * ktc2.standard_normal(count),
        "ec": np.sqrt(noise.summer_variance) * summer.standard_normal(count),
    }


# INTEGRATOR

def integrate(x, charge, k, gain, vref):
    """Output at the end of the integrating phase, from the charge balance of the virtual ground.

    Ci*(x' - va') = Ci*(x - va) + Cs*(charge - va'), with va = -vo/A(vo) and charge the sampled input
    less the reference, all in units of vref.
    """
    if np.isinf(gain.a0):
        return x + k * charge
    held = x * (1.0 + 1.0 / gain(x * vref))
    target = held + k * charge
    new = x + k * charge
    for _ in range(4):
        new = target / (1.0 + (1.0 + k) / gain(new * vref))
    return new


# LOOP

def simulate(loop, u, seed=1, x1_start=0.0, x2_start=0.0):
    """Bitstream and sampled integrator outputs for input samples u (units of vref)."""
    u = np.asarray(u, dtype=float)
    count = u.size
    noise = noise_sequences(loop, count, seed)
    e1 = noise["e1"] / loop.vref
    e2 = noise["e2"] / loop.vref
    comparator = (loop.offset + noise["ec"]) * loop.summer / (loop.cf0 * loop.vref)
    c1 = loop.cf1 / loop.cf0
    c2 = loop.cf2 / loop.cf0
    resonance = loop.g / loop.k1     # Cg's charge in units of Cs1's

    v = np.empty(count)
    x1 = np.empty(count)
    x2 = np.empty(count)
    y = np.empty(count)
    state1, state2 = x1_start, x2_start
    for n in range(count):
        x1[n], x2[n] = state1, state2

        # QUANTIZER
        y[n] = u[n] + c1 * state1 + c2 * state2
        v[n] = 1.0 if y[n] + comparator[n] >= 0 else -1.0

        # INTEGRATORS
        step = u[n] + e1[n] - v[n]
        step *= 1.0 - loop.settling * abs(step) / 2.0
        charge = step - resonance * state2
        state2 = integrate(state2, state1 + e2[n], loop.k2, loop.ota2, loop.vref)
        state1 = integrate(state1, charge, loop.k1, loop.ota1, loop.vref)
    return {"v": v, "x1": x1, "x2": x2, "y": y}


def replay(loop, u, v, x2, x1_start=0.0):
    """OTA1's sampled output when the loop is driven by a recorded input, bitstream and x2, without noise."""
    u = np.asarray(u, dtype=float)
    v = np.asarray(v, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    if u.shape != v.shape or u.shape != x2.shape or u.ndim != 1 or u.size < 2:
        raise ValueError("u, v and x2 must be equal one-dimensional records")
    resonance = loop.g / loop.k1
    x1 = np.empty(u.size)
    state = x1_start
    for n in range(u.size):
        x1[n] = state
        step = u[n] - v[n]
        step *= 1.0 - loop.settling * abs(step) / 2.0
        state = integrate(state, step - resonance * x2[n], loop.k1, loop.ota1, loop.vref)
    return x1


def tone(count, fs, frequency, amplitude):
    """A sampled sine in units of vref, starting at zero phase."""
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * frequency * n / fs)


def ktc_variance(capacitance, temperature, samples=1, sides=2):
    """Differential variance of kT/C sampled on both sides of a balanced pair."""
    return sides * samples * BOLTZMANN * (temperature + KELVIN) / capacitance
