"""Bitstream measurements of the modulator's DOUT pin."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def triangle(count):
    half = np.arange(1, count + 1)
    return np.minimum(half, half[::-1]).astype(float)


def triangular_mean(bits):
    """Mean of a 0/1 bitstream as +-1 values, weighted by a symmetric triangle."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("bits must be a non-empty sequence of 0 and 1")
    weights = triangle(bits.size)
    return float(np.sum(weights * (2.0 * bits - 1.0)) / np.sum(weights))


def crossings(time, signal, level, rising=True):
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1] if rising is None else
                           (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_table(path, columns):
    """Rows of an ngspice wrdata file: time, value pairs for each saved vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns of data, got {table.shape}")
    return table[:, 0], {name: table[:, 2 * i + 1] for i, name in enumerate(columns)}


def dout_bits(time, clk, dout, ready, vdd, count=128):
    """DOUT sampled at each CLK fall (DOUT moves after CLK rises), from the first fall after READY rises."""
    level = vdd / 2
    starts = crossings(time, ready, level, rising=True)
    if starts.size == 0:
        raise MeasureError("READY never rose")
    falls = crossings(time, clk, level, rising=False)
    falls = falls[falls > starts[0]][:count]
    if falls.size < count:
        raise MeasureError(f"only {falls.size} clock cycles after READY, {count} needed")
    return (np.interp(falls, time, dout) > level).astype(int), falls


def mean_power(time, currents, volts, start, stop):
    """Average power drawn from supplies (currents into the source's + terminal are negative)."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("power window holds no samples")
    power = -sum(current * volt for current, volt in zip(currents, volts))
    return float(np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0]))


def largest_droop(time, signal, starts):
    """Largest fall of a signal below its value at the start of a cycle, over the cycles between starts."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.shape != signal.shape or time.size < 2 or starts.size < 2:
        raise MeasureError("droop needs a signal with its time points and at least two cycle starts")
    if not (np.isfinite(time).all() and np.isfinite(signal).all() and np.isfinite(starts).all()):
        raise MeasureError("droop input holds a value that is not a finite number")
    if (np.diff(time) < 0).any() or (np.diff(starts) <= 0).any():
        raise MeasureError("droop input time runs backwards")
    if starts[0] < time[0] or starts[-1] > time[-1]:
        raise MeasureError("cycle starts lie outside the signal's time")
    drops = []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = (time > begin) & (time < end)
        lowest = min(np.interp([begin, end], time, signal).min(), signal[inside].min(initial=np.inf))
        drops.append(np.interp(begin, time, signal) - lowest)
    return float(max(drops))
