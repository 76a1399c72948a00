import numpy as np
import pytest

from watdsm.bitstream import (MeasureError, crossings, dout_bits, largest_droop, mean_power, read_table,
                              triangular_mean)


def test_triangular_mean_known_answers():
    assert triangular_mean([1] * 128) == 1.0
    assert triangular_mean([0] * 128) == -1.0
    assert triangular_mean([1, 0] * 64) == pytest.approx(0.0, abs=1 / 64)
    bits = [1, 1, 1, 0] * 32
    assert triangular_mean(bits) == pytest.approx(0.5, abs=0.01)


def test_triangular_mean_weights_the_middle():
    early = [1] * 16 + [0] * 112
    middle = [0] * 56 + [1] * 16 + [0] * 56
    assert triangular_mean(middle) > triangular_mean(early)


def test_triangular_mean_rejects_garbage():
    with pytest.raises(MeasureError):
        triangular_mean([])
    with pytest.raises(MeasureError):
        triangular_mean([0, 1, 2])


def clock_wave(cycles, period=1.0, points=20):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    clk = np.where((time % period) < period / 2, 1.2, 0.0)
    return time, clk


def test_dout_bits_samples_after_ready():
    time, clk = clock_wave(40)
    pattern = np.array([1, 0, 0, 1] * 10)
    dout = 1.2 * pattern[np.minimum((time // 1.0).astype(int), 39)]
    ready = np.where(time > 5.1, 1.2, 0.0)
    bits, _ = dout_bits(time, clk, dout, ready, 1.2, count=20)
    assert list(bits) == list(pattern[5:25])


def test_dout_bits_fails_without_ready_or_cycles():
    time, clk = clock_wave(10)
    with pytest.raises(MeasureError):
        dout_bits(time, clk, clk, np.zeros_like(time), 1.2, count=4)
    with pytest.raises(MeasureError):
        dout_bits(time, clk, clk, np.where(time > 1, 1.2, 0.0), 1.2, count=50)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([1.5])


def test_mean_power_sign_and_scale():
    time = np.linspace(0, 1, 11)
    supply = -np.full_like(time, 10e-6)
    reference = -np.full_like(time, 2e-6)
    assert mean_power(time, [supply, reference], [1.2, 1.0], 0, 1) == pytest.approx(14e-6)
    with pytest.raises(MeasureError):
        mean_power(time, [supply], [1.2], 2, 3)


def test_read_table_checks_shape(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    time, data = read_table(good, ["a", "b"])
    assert list(data["b"]) == [2, 4]
    with pytest.raises(MeasureError):
        read_table(good, ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 x\n")
    with pytest.raises(MeasureError):
        read_table(bad, ["a"])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt", ["a"])


def test_largest_droop_known_answer():
    time = np.linspace(0, 4, 401)
    signal = np.full_like(time, 1.2)
    signal[(time > 0.5) & (time < 0.6)] = 1.19
    signal[(time > 2.5) & (time < 2.6)] = 1.17
    assert largest_droop(time, signal, [0, 1, 2, 3, 4]) == pytest.approx(0.03)
    assert largest_droop(time, signal, [0, 1, 2]) == pytest.approx(0.01)


def test_largest_droop_from_each_cycle_start():
    time = np.linspace(0, 2, 201)
    signal = np.where(time < 1, 1.2, 1.1)
    signal[(time > 1.4) & (time < 1.5)] = 1.08
    assert largest_droop(time, signal, [1, 2]) == pytest.approx(0.02)


def test_largest_droop_rejects_garbage():
    time = np.linspace(0, 2, 21)
    with pytest.raises(MeasureError):
        largest_droop(time, np.full(20, 1.2), [0, 1])
    with pytest.raises(MeasureError):
        largest_droop(time, np.where(time > 1, np.nan, 1.2), [0, 1])
    with pytest.raises(MeasureError):
        largest_droop(time, np.full_like(time, 1.2), [0])
    with pytest.raises(MeasureError):
        largest_droop(time, np.full_like(time, 1.2), [1, 3])
