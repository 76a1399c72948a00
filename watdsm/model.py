"""Behavioural model of the modulator's loop, in units of full scale (FS)."""

import dataclasses
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

from watdsm.bitstream import triangular_mean

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

PEAK_LEVELS = (-12.0, -9.0, -6.0, -5.0, -4.0, -3.5, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0)
LOW_LEVELS = (-80.0, -70.0, -60.0, -50.0, -40.0)
# six seeds a level: single readings scatter by about 1 dB between neighbouring levels near the peak
SEEDS = tuple(range(6))
USABLE_MARGIN_DB = 3.0
UNBOUNDED = ("gain1_db", "gain2_db", "swing1_fs", "swing2_fs", "linear1_fs")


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
    linear1_fs: float = math.inf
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
    gmn1: float = 0.0
    gmp1: float = 0.0
    ccn1: float = 0.1e-12
    ccp1: float = 0.3e-12
    cgn1: float = 15e-15
    cgp1: float = 59e-15
    crn1: float = 0.2e-12
    crp1: float = 0.6e-12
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

        positive = ("fs", "full_scale", "cs1", "ci1", "cs2", "ci2", "swing1_fs", "swing2_fs", "int2_scale",
                    "linear1_fs", "ccn1", "ccp1", "crn1", "crp1")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("ccm1", "ccm2", "inv1_density", "inv1_flicker", "inv1_ugb", "inv2_density", "inv2_ugb", "comp_noise_fs",
                     "gmn1", "gmp1", "cgn1", "cgp1"):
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
        """g1 = 1 - settle1, the share of a linearly settled int1 step reached by the end of its integrating phase."""
        return 1 - self.settle1

    def residual1(self, step):
        """Share of a step of u - v (FS) that int1 leaves unsettled: settle1 up to linear1_fs, above it
        settle1 (s / |d|) exp(|d| / s - 1) with s = linear1_fs, at most 1.

        s is the slew rate times the settling time constant: a larger step slews for (|d| - s) / SR before
        it settles linearly from s.
        """
        size = abs(step)
        if size <= self.linear1_fs:
            return self.settle1
        ratio = size / self.linear1_fs
        return min(1.0, self.settle1 * math.exp(ratio - 1) / ratio)

    @property
    def input_factor1(self):
        """(Cs1 + Ccm1) / Cs1: a volt at int1's virtual ground refers to this many volts at its input."""
        return (self.cs1 + self.ccm1) / self.cs1

    @property
    def noise1_fs(self):
        """rms of e1 per sample in FS: sqrt(4kT (Cs1 + Ccm1) / Cs1^2 + 2 S1 (pi/2) beta1 f_u1 k1^2) / FS,
        k1 = (Cs1 + Ccm1) / Cs1."""
        return sampled_noise(self.cs1, self.ccm1, self.inv1_density, self.beta1, self.inv1_ugb,
                             self.temp, self.ktc) / self.full_scale

    @property
    def ktc1_fs2(self):
        """In-band power in FS^2 of the kT/C of Cs1 and Ccm1: 4kT (Cs1 + Ccm1) / Cs1^2 / FS^2 / osr."""
        kt = BOLTZMANN * (self.temp + KELVIN)
        return 4 * kt * (self.cs1 + self.ccm1) / self.cs1 ** 2 / self.full_scale ** 2 / self.osr

    @property
    def refresh1(self):
        """(kept, fresh rms in V) of the n and p gate batteries of an int1 inverter.

        Each cycle the gate, holding Cc + Cg, shares its charge with Cr, which has sampled the replica's bias
        with kT/Cr. When the sharing switches open they leave kT Cr / ((Cc + Cg)(Cc + Cg + Cr)) on the gate:
        e[n+1] = a e[n] + (1 - a) w[n] + d[n], with a = (Cc + Cg) / (Cc + Cg + Cr).
        """
        kt = BOLTZMANN * (self.temp + KELVIN)
        sides = []
        for coupling, gate, refresh in ((self.ccn1, self.cgn1, self.crn1), (self.ccp1, self.cgp1, self.crp1)):
            hold = coupling + gate
            kept = hold / (hold + refresh)
            fresh = (1 - kept) ** 2 * kt / refresh + kt * refresh / (hold * (hold + refresh))
            sides.append((kept, math.sqrt(fresh)))
        return sides

    @property
    def refresh1_weights(self):
        """Trip-point shift of one int1 inverter per volt of battery error on its n and p gate:
        gm_s / (gmn Ccn / (Ccn + Cgn) + gmp Ccp / (Ccp + Cgp)); (0, 0) when gm is not given or kT/C is off."""
        drive = self.gmn1 * self.ccn1 / (self.ccn1 + self.cgn1) + self.gmp1 * self.ccp1 / (self.ccp1 + self.cgp1)
        if drive == 0 or not self.ktc:
            return 0.0, 0.0
        return self.gmn1 / drive, self.gmp1 / drive

    @property
    def refresh1_fs2(self):
        """In-band power in FS^2 of the batteries' refresh noise at int1's input, from both inverters.

        In band each battery carries the density of a white sequence of kT (2 / Cr + 1 / (Cc + Cg)) a cycle:
        2 k1^2 sum(w_s^2 kT (2 / Cr_s + 1 / (Cc_s + Cg_s))) / FS^2 / osr.
        """
        kt = BOLTZMANN * (self.temp + KELVIN)
        total = 0.0
        for weight, coupling, gate, refresh in zip(self.refresh1_weights, (self.ccn1, self.ccp1),
                                                   (self.cgn1, self.cgp1), (self.crn1, self.crp1)):
            total += weight ** 2 * kt * (2 / refresh + 1 / (coupling + gate))
        return 2 * self.input_factor1 ** 2 * total / self.full_scale ** 2 / self.osr

    @property
    def noise2_fs(self):
        """rms of e2 per sample in FS of x1: the same sum for int2, divided by int2_scale FS."""
        return sampled_noise(self.cs2, self.ccm2, self.inv2_density, self.beta2, self.inv2_ugb,
                             self.temp, self.ktc) / (self.int2_scale * self.full_scale)

    @property
    def flicker1_fs2(self):
        """K of e1's 1/f part in FS^2: S(f) = K / f from the two int1 inverters, 2 inv1_flicker k1^2 / FS^2.

        The inverters' low-frequency noise reaches the input unsampled: nothing in the loop cancels it.
        """
        return 2 * self.inv1_flicker * self.input_factor1 ** 2 / self.full_scale ** 2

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
            elif field.name == "osr":
                text.append(f"param_osr = {int(value)}")
            else:
                text.append(f"param_{field.name} = {float(value)!r}")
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
    """Differential rms volts sampled each cycle, referred to the integrator's input.

    The inverters' noise sits at the virtual ground, which Cs and Ccm both see, so it reaches the input
    multiplied by (Cs + Ccm) / Cs, as the offset does.
    """
    kt = BOLTZMANN * (temp + KELVIN)
    ktc_power = 4 * kt * (cs + ccm) / cs ** 2 if ktc else 0.0
    inverter_power = 2 * density * (math.pi / 2) * beta * ugb * ((cs + ccm) / cs) ** 2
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
    refresh = refresh_noise(params, count, rng)

    p1, p2 = params.leak1, params.leak2
    a1, a2 = params.a1, params.a2
    limit1, limit2 = params.swing1_fs, params.swing2_fs
    offset = params.offset1_fs

    x1_out = [0.0] * count
    x2_out = [0.0] * count
    y_out = [0.0] * count
    v_out = [0.0] * count
    x1 = x2 = 0.0
    settle, linear = params.settle1, params.linear1_fs
    for n, (un, e1n, e2n, cn, rn) in enumerate(zip(u.tolist(), e1.tolist(), e2.tolist(), comparator.tolist(),
                                                   refresh.tolist())):
        y = a1 * x1 + a2 * x2 + un
        v = 1.0 if y + cn >= 0 else -1.0
        x1_out[n], x2_out[n], y_out[n], v_out[n] = x1, x2, y, v

        step = un + offset + rn - v
        residual = settle if abs(step) <= linear else params.residual1(step)
        x1, x2 = p1 * x1 + (1 - residual) * step + e1n, p2 * x2 + x1 + e2n
        x1 = min(max(x1, -limit1), limit1)
        x2 = min(max(x2, -limit2), limit2)

    return {"v": np.array(v_out), "x1": np.array(x1_out), "x2": np.array(x2_out), "y": np.array(y_out)}


def refresh_noise(params, count, rng):
    """The batteries' refresh noise at int1's input in FS: each of the four gates' error filtered by its
    charge sharing, weighted into its inverter's trip point, p inverter less n inverter, times k1 / FS."""
    weights = params.refresh1_weights
    if weights == (0.0, 0.0):
        return np.zeros(count)
    trips = []
    for _ in range(2):
        trip = np.zeros(count)
        for weight, (kept, fresh) in zip(weights, params.refresh1):
            trip += weight * lfilter([1.0], [1.0, -kept], fresh * rng.standard_normal(count))
        trips.append(trip)
    return (trips[0] - trips[1]) * params.input_factor1 / params.full_scale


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


def mean_sndr(params, level_dbfs, points=2 ** 16, seeds=SEEDS):
    """SNDR in dB at one level, the mean of the dB readings over the seeds."""
    return float(np.mean([sndr(params, level_dbfs, points, seed) for seed in seeds]))


def level_sndr(params, levels=PEAK_LEVELS, points=2 ** 16, seeds=SEEDS):
    """The seed-mean SNDR at each level, in the levels' order."""
    return [mean_sndr(params, level, points, seeds) for level in levels]


def peak_of(levels, results):
    """(highest SNDR, its level) from SNDR readings at the given levels."""
    levels, results = checked_levels(levels, results)
    index = int(np.argmax(results))
    return float(results[index]), float(levels[index])


def usable_top(levels, results, margin=USABLE_MARGIN_DB):
    """The highest level reached from the peak upward, level by level, with SNDR within margin dB of the peak.

    The usable input range runs from -DR up to this level: above it the loop begins to overload.
    """
    levels, results = checked_levels(levels, results)
    order = np.argsort(levels)
    levels, results = levels[order], results[order]
    peak = int(np.argmax(results))
    top = peak
    while top + 1 < levels.size and results[top + 1] >= results[peak] - margin:
        top += 1
    return float(levels[top])


def checked_levels(levels, results):
    levels = np.asarray(levels, dtype=float)
    results = np.asarray(results, dtype=float)
    if levels.ndim != 1 or levels.shape != results.shape or levels.size == 0:
        raise ModelError("levels and SNDR readings must be two sequences of the same, non-zero length")
    if not (np.isfinite(levels).all() and np.isfinite(results).all()):
        raise ModelError("levels and SNDR readings must be finite")
    if np.unique(levels).size != levels.size:
        raise ModelError("a level is given twice")
    return levels, results


def peak_sndr(params, levels=PEAK_LEVELS, points=2 ** 16, seeds=SEEDS):
    """(highest seed-mean SNDR in dB, its input level in dBFS) over the given levels."""
    return peak_of(levels, level_sndr(params, levels, points, seeds))


def dynamic_range(params, levels=LOW_LEVELS, points=2 ** 16, seeds=SEEDS):
    """DR in dB: the mean of SNDR - level over low input levels and the seeds.

    This is where a line of unit slope fitted to SNDR against level at those levels crosses 0 dB,
    read as dB below 0 dBFS. At these levels the in-band noise does not depend on the input.
    """
    return float(np.mean([mean_sndr(params, level, points, seeds) - level for level in levels]))


def dc_mean(params, u_dc, skip=32, count=128, seed=0):
    """Triangular-weighted mean of `count` output bits after `skip` cycles of a DC input from reset."""
    result = simulate(np.full(skip + count, float(u_dc)), params, seed)
    bits = (result["v"][skip:] > 0).astype(int)
    return triangular_mean(bits)


def active_crossover(frequency, loop_db, slope_db_per_decade=-10.0):
    """The first frequency where the loop gain falls through 0 dB with an active slope, or None.

    The slope is taken over the sweep points on either side of the crossing and must be at least as steep
    as slope_db_per_decade. A voltage-broken loop shows capacitive feed-through above its crossover as a
    plateau near 0 dB, which crosses it with little slope; such crossings are refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_db = np.asarray(loop_db, dtype=float)
    if (frequency.ndim != 1 or frequency.shape != loop_db.shape or frequency.size < 3
            or not (np.isfinite(frequency).all() and np.isfinite(loop_db).all())
            or (frequency <= 0).any() or (np.diff(frequency) <= 0).any()):
        raise ModelError("the loop gain must be finite readings at three or more rising, positive frequencies")
    for index in np.flatnonzero((loop_db[:-1] >= 0) & (loop_db[1:] < 0)):
        low, high = max(index - 1, 0), min(index + 2, frequency.size - 1)
        slope = (loop_db[high] - loop_db[low]) / math.log10(frequency[high] / frequency[low])
        if slope <= slope_db_per_decade:
            share = loop_db[index] / (loop_db[index] - loop_db[index + 1])
            return float(10 ** (math.log10(frequency[index])
                                + share * math.log10(frequency[index + 1] / frequency[index])))
    return None


@dataclass(frozen=True)
class Step:
    """int1's settling on a step: 0.1 % time and tail time constant (s), residual at the end of the
    integrating phase, slew rate (steps per second), kick (steps), and the model's linear1_fs and settle1."""

    t_settle: float
    tau: float
    residual: float
    slew: float
    kick: float
    linear_fs: float
    settle1: float


def step_settling(time, x1, start, t_integrate, step_fs=1.0, slewed=None, grid=0.5e-9):
    """int1's step from `start` to the end of the record, whose last tenth gives the final value.

    The residual at t_integrate is extrapolated from the 0.1 % crossing along the tail between the 1 % and
    0.1 % crossings, since smaller errors sit at the transient's tolerance. The slew rate is the steepest
    slope toward the final value on a grid of `grid` seconds, here or on the `slewed` record
    (time, x1, start) of a larger step. The
    phase begins with a kick away from the final value, so the linear part settles from kick times the
    step: a step of step_fs settles without slewing up to linear_fs = step_fs slew tau / kick.
    settle1 is then chosen so that Params.residual1(step_fs) equals the residual read here.
    """
    time = np.asarray(time, dtype=float)
    x1 = np.asarray(x1, dtype=float)
    if (time.ndim != 1 or time.shape != x1.shape or time.size < 10
            or not (np.isfinite(time).all() and np.isfinite(x1).all()) or (np.diff(time) <= 0).any()):
        raise ModelError("the step must be finite readings at ten or more rising times")
    if not time[0] <= start < start + t_integrate < time[-1]:
        raise ModelError(f"the record does not hold the integrating phase from {start:g} s")

    after = time >= start
    t, x = time[after] - start, x1[after]
    initial = float(np.interp(start, time, x1))
    final = float(np.mean(x[t >= 0.9 * t[-1]]))
    step = final - initial
    if step == 0:
        raise ModelError("the step is nil")
    error = np.abs(x - final) / abs(step)

    def last_above(level):
        index = np.flatnonzero(error > level)
        if index.size == 0 or index[-1] + 1 >= t.size:
            raise ModelError(f"the error never settles below {level:g}")
        i = index[-1]
        share = (error[i] - level) / (error[i] - error[i + 1])
        return float(t[i] + share * (t[i + 1] - t[i]))

    one, t_settle = last_above(1e-2), last_above(1e-3)
    tau = (t_settle - one) / math.log(10)
    if t_integrate >= t_settle:
        residual = 1e-3 * math.exp(-(t_integrate - t_settle) / tau)
    else:
        residual = float(np.interp(t_integrate, t, error))

    # slopes on a regular grid, so that the short steps ngspice takes at a clock edge make no spike
    def steepest(t_record, x_record, begin):
        sampled = np.interp(np.arange(begin, begin + t_integrate, grid), t_record, x_record)
        return max(0.0, float(np.max(math.copysign(1.0, step) * np.diff(sampled)))) / grid

    slew = steepest(time, x1, start) / abs(step)
    if slewed is not None:
        slew = max(slew, steepest(np.asarray(slewed[0], dtype=float), np.asarray(slewed[1], dtype=float),
                                  slewed[2]) / abs(step))
    kick = max(1.0, float(np.max(error[t <= tau])))
    linear_fs = step_fs * slew * tau / kick
    ratio = step_fs / linear_fs
    settle1 = residual if ratio <= 1 else residual * ratio / math.exp(ratio - 1)
    if not 0 <= settle1 < 1:
        raise ModelError(f"a residual of {settle1:g} leaves no step settled in the phase")
    return Step(t_settle, tau, residual, slew, kick, float(linear_fs), float(settle1))
