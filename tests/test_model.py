import math

import numpy as np
import pytest

from watdsm.model import (ModelError, Params, band_powers, dc_mean, dynamic_range, peak_sndr, simulate, sine,
                          spectrum_sndr)

POINTS = 2 ** 16
IDEAL = Params(ktc=False)


def gain_db_for_leak(params, leak, cs, ccm, ci):
    return 20 * math.log10(((cs + ccm) / ci) / leak)


def ntf_power(params, bins, points):
    z1 = np.exp(-2j * np.pi * bins / points)
    zeros = (1 - params.leak1 * z1) * (1 - params.leak2 * z1)
    poles = zeros + params.a1 * z1 * (1 - params.leak2 * z1) + params.a2 * z1 ** 2
    return float(np.sum(np.abs(zeros / poles) ** 2))


def noise_bins(params, fin_bin, points):
    bins = np.arange(points // 2 + 1)
    return bins[(bins >= 3) & (bins <= points // (2 * params.osr)) & (np.abs(bins - fin_bin) > 2)]


def inband_noise(params, level_dbfs, seed=0):
    u, fin_bin = sine(POINTS, params, level_dbfs)
    return band_powers(simulate(u, params, seed)["v"], params, fin_bin)[1]


# ideal loop

def test_ideal_peak_sqnr():
    peak, level = peak_sndr(IDEAL)
    assert 80 <= peak <= 95
    assert -6 <= level <= -1


def test_ideal_state_peaks():
    u, _ = sine(POINTS, IDEAL, -3.0)
    result = simulate(u, IDEAL)
    assert 1.55 <= np.abs(result["x1"]).max() <= 1.8
    assert 3.0 <= np.abs(result["x2"]).max() <= 5.0


def test_sndr_reads_a_known_tone():
    fin_bin = 13
    n = np.arange(POINTS)
    noise = 1e-3 * np.random.default_rng(1).standard_normal(POINTS)
    v = 0.5 * np.sin(2 * np.pi * fin_bin * n / POINTS) + noise
    counted = noise_bins(IDEAL, fin_bin, POINTS).size / (POINTS // (2 * IDEAL.osr))
    expected = 10 * math.log10((0.5 ** 2 / 2) / (counted * 1e-6 / IDEAL.osr))
    assert spectrum_sndr(v, IDEAL, fin_bin) == pytest.approx(expected, abs=1.0)


def test_dynamic_range_with_ktc_noise():
    assert 80 <= dynamic_range(Params()) <= 100


# leakage

@pytest.mark.parametrize("share", [1.0, 2.0])
def test_leakage_raises_inband_noise_as_the_ntf(share):
    leak = share * math.pi / IDEAL.osr
    leaky = Params(ktc=False, gain1_db=gain_db_for_leak(IDEAL, leak, IDEAL.cs1, IDEAL.ccm1, IDEAL.ci1),
                   gain2_db=gain_db_for_leak(IDEAL, leak, IDEAL.cs2, IDEAL.ccm2, IDEAL.ci2))
    assert 1 - leaky.leak1 == pytest.approx(leak)
    assert 1 - leaky.leak2 == pytest.approx(leak)

    _, fin_bin = sine(POINTS, IDEAL, -20.0)
    bins = noise_bins(IDEAL, fin_bin, POINTS)
    expected = 10 * math.log10(ntf_power(leaky, bins, POINTS) / ntf_power(IDEAL, bins, POINTS))
    measured = 10 * math.log10(inband_noise(leaky, -20.0) / inband_noise(IDEAL, -20.0))
    assert measured == pytest.approx(expected, abs=2.0)


def test_leak_from_gain():
    params = Params(gain1_db=40.0, gain2_db=20.0)
    assert params.leak1 == pytest.approx(1 - (0.36 / 2.4) / 100)
    assert params.leak2 == pytest.approx(1 - (0.12 / 0.25) / 10)


# noise

def test_ktc_noise_known_answer():
    assert Params().noise1_fs == pytest.approx(2.146e-4, rel=1e-3)
    assert Params(ktc=False).noise1_fs == 0.0


def test_white_input_noise_lands_in_band_as_sigma_squared_over_osr():
    noisy = Params(ktc=False, inv1_density=1.44e-6 / (math.pi * 0.5 * 40e6), beta1=0.5, inv1_ugb=40e6)
    assert noisy.noise1_fs == pytest.approx(1e-3, rel=1e-6)

    added = inband_noise(noisy, -6.0) - inband_noise(IDEAL, -6.0)
    expected = noisy.noise1_fs ** 2 / noisy.osr
    assert 10 * math.log10(added / expected) == pytest.approx(0.0, abs=1.0)


def test_flicker_noise_lands_in_band_as_its_integral():
    noisy = Params(ktc=False, inv1_flicker=1e-9)
    u, fin_bin = sine(POINTS, noisy, -6.0)
    edge = POINTS // (2 * noisy.osr)
    added = inband_noise(noisy, -6.0) - inband_noise(IDEAL, -6.0)
    expected = noisy.flicker1_fs2 * (math.log(edge / 3) - math.log((fin_bin + 2.5) / (fin_bin - 2.5)))
    assert 10 * math.log10(added / expected) == pytest.approx(0.0, abs=1.5)


def test_second_integrator_noise_is_shaped():
    noisy = Params(ktc=False, inv2_density=1.44e-6 / (math.pi * 0.5 * 40e6), beta2=0.5, inv2_ugb=40e6)
    assert noisy.noise2_fs == pytest.approx(1e-3, rel=1e-6)
    added = inband_noise(noisy, -6.0) - inband_noise(IDEAL, -6.0)
    assert added < 0.01 * noisy.noise2_fs ** 2 / noisy.osr


def test_int2_scale_refers_noise_to_x1():
    assert Params(int2_scale=0.125).noise2_fs == pytest.approx(8 * Params().noise2_fs)


# dc means

@pytest.mark.parametrize("level", [-0.5, 0.0, 0.5])
def test_dc_mean_near_input(level):
    assert dc_mean(IDEAL, level) == pytest.approx(level, abs=0.005)
    assert dc_mean(Params(), level) == pytest.approx(level, abs=0.01)


def test_int1_offset_moves_the_mean_by_itself():
    leaky = Params(ktc=False, gain1_db=40.0, gain2_db=40.0)
    for offset in (0.02, -0.02):
        moved = dc_mean(Params(ktc=False, gain1_db=40.0, gain2_db=40.0, offset1_fs=offset), 0.3)
        assert moved - dc_mean(leaky, 0.3) == pytest.approx(offset, abs=0.006)


def test_comparator_offset_divided_by_loop_gain():
    leaky = Params(gain1_db=34.0, gain2_db=34.0)
    for offset in (0.1, -0.1):
        moved = dc_mean(Params(gain1_db=34.0, gain2_db=34.0, comp_offset_fs=offset), 0.3)
        assert abs(moved - dc_mean(leaky, 0.3)) < 0.005


def test_states_clip_at_their_swing():
    u, _ = sine(4096, IDEAL, -1.0)
    result = simulate(u, Params(ktc=False, swing1_fs=1.0, swing2_fs=3.0))
    assert np.abs(result["x1"]).max() <= 1.0
    assert np.abs(result["x2"]).max() <= 3.0


# parameter lines

def test_lines_round_trip():
    params = Params(gain1_db=41.5, settle1=2e-4, inv1_density=1e-15, ktc=False)
    assert Params.from_lines("noise op point ok\n" + params.lines()) == params
    assert Params.from_lines(Params().lines()) == Params()


def test_missing_line_fails():
    text = "".join(line + "\n" for line in Params().lines().splitlines() if not line.startswith("param_cs2 "))
    with pytest.raises(ModelError, match="cs2"):
        Params.from_lines(text)
    with pytest.raises(ModelError):
        Params.from_lines("")


@pytest.mark.parametrize("bad", ["param_cs1 = 0.3p", "param_cs1 =", "param_cs1 = nan", "param_ktc = maybe",
                                 "param_osr = 127.5", "param_temp = inf", "param_cs1 = -3e-13"])
def test_garbled_line_fails(bad):
    name = bad.split()[0]
    lines = [bad if line.split()[0] == name else line for line in Params().lines().splitlines()]
    with pytest.raises(ModelError):
        Params.from_lines("\n".join(lines))


def test_unknown_or_repeated_line_fails():
    with pytest.raises(ModelError):
        Params.from_lines(Params().lines() + "param_cs3 = 1e-13\n")
    with pytest.raises(ModelError):
        Params.from_lines(Params().lines() + "param_cs1 = 1e-13\n")


@pytest.mark.parametrize("field", ["fs", "cs1", "full_scale", "a1", "comp_offset_fs", "inv1_density"])
def test_nan_fails(field):
    with pytest.raises(ModelError):
        Params(**{field: math.nan})


def test_invalid_values_fail():
    for change in ({"ci1": 0.0}, {"ccm2": -1e-15}, {"settle1": 1.0}, {"beta1": 1.5}, {"temp": math.inf},
                   {"gain1_db": -math.inf}, {"gain1_db": -30.0}, {"cs1": "3e-13"}, {"ktc": 1}):
        with pytest.raises(ModelError):
            Params(**change)
    assert Params(gain1_db=math.inf, swing2_fs=math.inf).leak1 == 1.0
    with pytest.raises(ModelError):
        simulate([0.0, math.nan], Params())
