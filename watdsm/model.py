"""Behavioural model of the modulator's loop, in units of full scale (FS)."""

import dataclasses
import math
import re
from dataclasses import dataclass

import numpy as np

from watdsm.bitstream import triangular_mean

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

PEAK_LEVELS = (-12.0, -9.0, -6.0, -5.0, -4.0, -3.5, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0)
LOW_LEVELS = (-80.0, -70.0, -60.0, -50.0, -40.0)
UNBOUNDED = ("gain1_db", "gain2_db", "swing1_fs", "swing2_fs")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    fs: float = 5.12e6
    osr: int = 128
    a1: float = 1.7370
    a2: float = 0.8074
    full_scale: float = 1.2
    temp: float = 27.0
    gain1_db: float = math.inf
    gain2_db: float = math.inf
    cs1: float = 0.3e-12
    ci1: float = 2.4e-12
    ccm1: float = 0.06e-12
    cs2: float = 0.1e-12
    ci2: float = 0.25e-12
    ccm2: float = 0.02e-12
    settle1: float = 0.0
    swing1_fs: float = math.inf
    swing2_fs: float = math.inf
    offset1_fs: float = 0.0
    inv1_density: float = 0.0
    inv1_flicker: float = 0.0
    inv1_ugb: float = 0.0
    beta1: float = 0.0
    inv2_density: float = 0.0
    inv2_ugb: float = 0.0
    beta2: float = 0.0
    int2_scale: float = 1.0
    comp_offset_fs: float = 0.0
    comp_noise_fs: float = 0.0
    ktc: bool = True

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "ktc":
                if not isinstance(value, (bool, np.bool_)):
                    raise ModelError(f"ktc must be true or false, not {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ModelError(f"{field.name} must be a number, not {value!r}")
            if math.isnan(value) or (math.isinf(value) and (field.name not in UNBOUNDED or value < 0)):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")

        positive = ("fs", "full_scale", "cs1", "ci1", "cs2", "ci2", "swing1_fs", "swing2_fs", "int2_scale")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("ccm1", "ccm2", "inv1_density", "inv1_flicker", "inv1_ugb", "inv2_density", "inv2_ugb", "comp_noise_fs"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)!r}")
        for name in ("beta1", "beta2"):
            if not 0 <= getattr(self, name) <= 1:
                raise ModelError(f"{name} must lie in 0..1, not {getattr(self, name)!r}")
        if self.osr != int(self.osr) or self.osr < 2:
            raise ModelError(f"osr must be a whole number of at least 2, not {self.osr!r}")
        if not 0 <= self.settle1 < 1:
            raise ModelError(f"settle1 must lie in 0..1, not {self.settle1!r}")
        if self.temp <= -KELVIN:
            raise ModelError(f"temp {self.temp!r} C lies below absolute zero")
        for name, leak in (("gain1_db", self.leak1), ("gain2_db", self.leak2)):
            if not 0 < leak <= 1:
                raise ModelError(f"{name} = {getattr(self, name)!r} leaves a pole at {leak:.4g}, outside 0..1")

    @property
    def leak1(self):
        """p1 = 1 - ((Cs1 + Ccm1) / Ci1) / A1, with A1 linear from gain1_db."""
        return 1 - ((self.cs1 + self.ccm1) / self.ci1) / 10 ** (self.gain1_db / 20)

    @property
    def leak2(self):
        """p2 = 1 - ((Cs2 + Ccm2) / Ci2) / A2, with A2 linear from gain2_db."""
        return 1 - ((self.cs2 + self.ccm2) / self.ci2) / 10 ** (self.gain2_db / 20)

    @property
    def gain1(self):
        """g1 = 1 - settle1, the share of int1's step reached by the end of its integrating phase."""
        return 1 - self.settle1

    @property
    def noise1_fs(self):
        """rms of e1 per sample in FS: sqrt(4kT (Cs1 + Ccm1) / Cs1^2 + 2 S1 (pi/2) beta1 f_u1) / FS."""
        return sampled_noise(self.cs1, self.ccm1, self.inv1_density, self.beta1, self.inv1_ugb,
                             self.temp, self.ktc) / self.full_scale

    @property
    def noise2_fs(self):
        """rms of e2 per sample in FS of x1: the same sum for int2, divided by int2_scale FS."""
        return sampled_noise(self.cs2, self.ccm2, self.inv2_density, self.beta2, self.inv2_ugb,
                             self.temp, self.ktc) / (self.int2_scale * self.full_scale)

    @property
    def flicker1_fs2(self):
        """K of e1's 1/f part in FS^2: S(f) = K / f from the two int1 inverters, 2 inv1_flicker / FS^2.

        The inverters' low-frequency noise reaches the input unsampled: nothing in the loop cancels it.
        """
        return 2 * self.inv1_flicker / self.full_scale ** 2

    @property
    def band(self):
        return self.fs / (2 * self.osr)

    @classmethod
    def from_lines(cls, text):
        """Every field from lines `param_<field> = <value>`; other lines are ignored."""
        known = {field.name for field in dataclasses.fields(cls)}
        values = {}
        for line in text.splitlines():
            match = re.match(r"\s*param_(\w+)\s*=(.*)$", line)
            if not match:
                continue
            name, raw = match.group(1), match.group(2).strip()
            if name not in known:
                raise ModelError(f"unknown parameter line: {line.strip()!r}")
            if name in values:
                raise ModelError(f"parameter {name} given twice")
            values[name] = parse_value(name, raw)

        missing = sorted(known - set(values))
        if missing:
            raise ModelError(f"parameter lines missing: {', '.join(missing)}")
        return cls(**values)

    def lines(self):
        text = []
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "ktc":
                text.append(f"param_ktc = {int(value)}")
            else:
                text.append(f"param_{field.name} = {value!r}")
        return "\n".join(text) + "\n"


def parse_value(name, raw):
    if name == "ktc":
        words = {"1": True, "true": True, "0": False, "false": False}
        if raw.lower() not in words:
            raise ModelError(f"param_ktc = {raw!r} is not 1, 0, true or false")
        return words[raw.lower()]
    try:
        value = float(raw)
    except ValueError:
        raise ModelError(f"param_{name} = {raw!r} is not a number") from None
    if name == "osr":
        if value != int(value):
            raise ModelError(f"param_osr = {raw!r} is not a whole number")
        return int(value)
    return value


def sampled_noise(cs, ccm, density, beta, ugb, temp, ktc):
    """Differential rms volts sampled each cycle, referred to the integrator's input."""
    kt = BOLTZMANN * (temp + KELVIN)
    ktc_power = 4 * kt * (cs + ccm) / cs ** 2 if ktc else 0.0
    inverter_power = 2 * density * (math.pi / 2) * beta * ugb
    return math.sqrt(ktc_power + inverter_power)


def simulate(u, params, seed=0):
    """The loop from reset (x1 = x2 = 0), one output a sample of u (in FS)."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.isfinite(u).all():
        raise ModelError("u must be a one-dimensional array of finite numbers")
    count = u.size

    # noise sequences
    rng = np.random.default_rng(seed)
    e1 = params.noise1_fs * rng.standard_normal(count) + flicker(params.flicker1_fs2, params.fs, count, rng)
    e2 = params.noise2_fs * rng.standard_normal(count)
    comparator = params.comp_offset_fs + params.comp_noise_fs * rng.standard_normal(count)

    p1, p2, g1 = params.leak1, params.leak2, params.gain1
    a1, a2 = params.a1, params.a2
    limit1, limit2 = params.swing1_fs, params.swing2_fs
    offset = params.offset1_fs

    x1_out = [0.0] * count
    x2_out = [0.0] * count
    y_out = [0.0] * count
    v_out = [0.0] * count
    x1 = x2 = 0.0
    for n, (un, e1n, e2n, cn) in enumerate(zip(u.tolist(), e1.tolist(), e2.tolist(), comparator.tolist())):
        y = a1 * x1 + a2 * x2 + un
        v = 1.0 if y + cn >= 0 else -1.0
        x1_out[n], x2_out[n], y_out[n], v_out[n] = x1, x2, y, v

        x1, x2 = p1 * x1 + g1 * (un + offset - v) + e1n, p2 * x2 + x1 + e2n
        x1 = min(max(x1, -limit1), limit1)
        x2 = min(max(x2, -limit2), limit2)

    return {"v": np.array(v_out), "x1": np.array(x1_out), "x2": np.array(x2_out), "y": np.array(y_out)}


def flicker(k, fs, count, rng):
    """count samples of noise whose one-sided density is k / f, from white noise shaped in frequency.

    Unit white noise at fs has a one-sided density of 2 / fs, so each bin is scaled by sqrt(k / f * fs / 2).
    The DC bin is left out.
    """
    if k == 0:
        return np.zeros(count)
    frequency = np.fft.rfftfreq(count, 1 / fs)
    scale = np.zeros(frequency.size)
    scale[1:] = np.sqrt(k / frequency[1:] * fs / 2)
    return np.fft.irfft(np.fft.rfft(rng.standard_normal(count)) * scale, count)


def tone_bin(points, params):
    """The odd bin nearest 1 kHz, at least bin 5 so the tone clears the DC bins.

    An odd bin is prime to a record of 2^k points, so the tone visits every phase.
    """
    return max(5, 2 * math.floor(1e3 * points / params.fs / 2) + 1)


def sine(points, params, level_dbfs):
    fin_bin = tone_bin(points, params)
    amplitude = 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * fin_bin * np.arange(points) / points), fin_bin


def band_powers(v, params, fin_bin):
    """Signal and noise power in FS^2 in the band, from a Hann-windowed record.

    The signal is bins fin_bin - 2 to fin_bin + 2. The noise is every other bin from 3 up to
    points / (2 osr), so bins 0 to 2 (DC and its window leakage) count as neither.
    """
    v = np.asarray(v, dtype=float)
    points = v.size
    edge = points // (2 * params.osr)
    if not 5 <= fin_bin <= edge - 2:
        raise ModelError(f"tone bin {fin_bin} lies outside the band's bins 5 to {edge - 2}")
    window = np.hanning(points + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(window * v)) ** 2 * 2 / (points * np.sum(window ** 2))

    bins = np.arange(spectrum.size)
    signal = np.abs(bins - fin_bin) <= 2
    noise = (bins >= 3) & (bins <= edge) & ~signal
    return float(spectrum[signal].sum()), float(spectrum[noise].sum())


def spectrum_sndr(v, params, fin_bin):
    """SNDR in dB in the band fs / (2 osr)."""
    signal, noise = band_powers(v, params, fin_bin)
    return 10 * math.log10(signal / noise)


def sndr(params, level_dbfs, points=2 ** 16, seed=0):
    u, fin_bin = sine(points, params, level_dbfs)
    return spectrum_sndr(simulate(u, params, seed)["v"], params, fin_bin)


def peak_sndr(params, levels=PEAK_LEVELS, points=2 ** 16, seed=0):
    """(highest SNDR in dB, its input level in dBFS) over the given levels."""
    results = [(sndr(params, level, points, seed), level) for level in levels]
    return max(results)


def dynamic_range(params, levels=LOW_LEVELS, points=2 ** 16, seed=0):
    """DR in dB: the mean of SNDR - level over low input levels.

    This is where a line of unit slope fitted to SNDR against level at those levels crosses 0 dB,
    read as dB below 0 dBFS. At these levels the in-band noise does not depend on the input.
    """
    return float(np.mean([sndr(params, level, points, seed) - level for level in levels]))


def dc_mean(params, u_dc, skip=32, count=128, seed=0):
    """Triangular-weighted mean of `count` output bits after `skip` cycles of a DC input from reset."""
    result = simulate(np.full(skip + count, float(u_dc)), params, seed)
    bits = (result["v"][skip:] > 0).astype(int)
    return triangular_mean(bits)
