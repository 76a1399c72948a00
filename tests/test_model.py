import dataclasses
import math

import numpy as np
import pytest

from watdsm.model import (BOLTZMANN, KELVIN, ModelError, Params, active_crossover, band_powers, dc_mean,
                          dynamic_range, mean_sndr, peak_of, peak_sndr, simulate, sine, sndr, spectrum_sndr,
                          step_settling, usable_top)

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


def kt(params):
    return BOLTZMANN * (params.temp + KELVIN)


# ideal loop

def test_ideal_peak_sqnr():
    peak, level = peak_sndr(IDEAL, seeds=(0,))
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
    assert 80 <= dynamic_range(Params(), seeds=(0, 1)) <= 100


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
    noisy = Params(ktc=False, inv1_density=1e-6 / (math.pi * 0.5 * 40e6), beta1=0.5, inv1_ugb=40e6)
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
    noisy = Params(ktc=False, inv2_density=1e-6 / (math.pi * 0.5 * 40e6), beta2=0.5, inv2_ugb=40e6)
    assert noisy.noise2_fs == pytest.approx(1e-3, rel=1e-6)
    added = inband_noise(noisy, -6.0) - inband_noise(IDEAL, -6.0)
    assert added < 0.01 * noisy.noise2_fs ** 2 / noisy.osr


def test_inverter_noise_carries_the_common_mode_capacitor():
    bare = Params(ktc=False, ccm1=0.0, inv1_density=1e-15, beta1=0.5, inv1_ugb=40e6, inv1_flicker=1e-9)
    loaded = dataclasses.replace(bare, ccm1=0.06e-12)
    assert (loaded.noise1_fs / bare.noise1_fs) ** 2 == pytest.approx(1.44, rel=1e-9)
    assert loaded.flicker1_fs2 / bare.flicker1_fs2 == pytest.approx(1.44, rel=1e-9)
    assert loaded.flicker1_fs2 == pytest.approx(2 * 1e-9 * 1.44 / 1.2 ** 2, rel=1e-9)


def test_int2_scale_refers_noise_to_x1():
    assert Params(int2_scale=0.125).noise2_fs == pytest.approx(8 * Params().noise2_fs)


# refresh noise of the gate batteries

def refreshed(capacitor, **change):
    """Both gates alike: gm equal, no gate capacitance, Cr = Cc, so each weight is 1/2 and a = 1/2.
    Cs1 of a megafarad leaves its own kT/C out, and k1 = 1.2 cancels FS = 1.2."""
    return Params(ktc=True, cs1=1e6, ccm1=0.2e6, full_scale=1.2, gmn1=1e-4, gmp1=1e-4, cgn1=0.0, cgp1=0.0,
                  ccn1=capacitor, ccp1=capacitor, crn1=capacitor, crp1=capacitor, **change)


def test_refresh_noise_known_answer():
    # each battery 3 kT/C a cycle in band, two gates at a weight of 1/2, two inverters: 3 kT/C/osr in FS^2
    params = refreshed(10e-15)
    assert params.refresh1_weights == (0.5, 0.5)
    assert params.refresh1[0][0] == pytest.approx(0.5)
    assert params.refresh1_fs2 == pytest.approx(3 * kt(params) / 10e-15 / params.osr, rel=1e-9)

    quiet = dataclasses.replace(params, gmn1=0.0, gmp1=0.0)
    assert quiet.refresh1_fs2 == 0.0
    added = np.mean([inband_noise(params, -6.0, seed) - inband_noise(quiet, -6.0, seed) for seed in range(3)])
    assert 10 * math.log10(added / params.refresh1_fs2) == pytest.approx(0.0, abs=1.0)


def test_refresh_battery_holds_kt_over_its_own_capacitance():
    params = Params(gmn1=1e-4, gmp1=1e-4)
    for (kept, fresh), hold, refresh in zip(params.refresh1, (0.115e-12, 0.359e-12), (0.2e-12, 0.6e-12)):
        assert kept == pytest.approx(hold / (hold + refresh))
        assert fresh ** 2 / (1 - kept ** 2) == pytest.approx(kt(params) / hold, rel=1e-9)


def test_refresh_weights_follow_each_side_gm():
    params = Params(gmn1=3e-4, gmp1=1e-4, ccn1=1e-13, cgn1=0.0, ccp1=1e-13, cgp1=1e-13)
    assert params.refresh1_weights == pytest.approx((3e-4 / 3.5e-4, 1e-4 / 3.5e-4))
    swapped = Params(gmn1=1e-4, gmp1=3e-4, ccn1=1e-13, cgn1=1e-13, ccp1=1e-13, cgp1=0.0)
    assert swapped.refresh1_weights == pytest.approx((1e-4 / 3.5e-4, 3e-4 / 3.5e-4))


def test_refresh_noise_off_without_ktc_or_gm():
    assert Params().refresh1_fs2 == 0.0
    assert Params(ktc=False, gmn1=1e-4, gmp1=1e-4).refresh1_fs2 == 0.0
    u, _ = sine(4096, IDEAL, -6.0)
    assert (simulate(u, Params(gmn1=1e-4, gmp1=1e-4), 3)["v"] != simulate(u, Params(), 3)["v"]).any()


# settling

def test_residual_grows_with_the_step_beyond_the_linear_range():
    params = Params(settle1=1e-4, linear1_fs=0.5)
    assert params.residual1(0.4) == 1e-4
    assert params.residual1(-0.5) == 1e-4
    assert params.residual1(1.0) == pytest.approx(1e-4 * math.e / 2, rel=1e-12)
    assert params.residual1(-1.0) == params.residual1(1.0)
    assert params.residual1(2.0) > params.residual1(1.0)
    assert Params(settle1=0.5, linear1_fs=0.1).residual1(3.0) == 1.0


def test_slewing_step_in_the_loop():
    result = simulate(np.zeros(2), Params(ktc=False, settle1=0.1, linear1_fs=0.5))
    assert result["v"][0] == 1.0
    assert result["x1"][1] == pytest.approx(-(1 - 0.1 * math.e / 2), rel=1e-12)
    assert simulate(np.zeros(2), Params(ktc=False, settle1=0.1))["x1"][1] == pytest.approx(-0.9)


def exponential_step(step, tau, delay=0.0, start=100e-9, stop=600e-9):
    time = np.arange(0, stop, 0.05e-9)
    elapsed = np.clip(time - start - delay, 0, None)
    return time, 0.3 + step * (1 - np.exp(-elapsed / tau)) * (time >= start + delay)


@pytest.mark.parametrize("step", [0.15, -0.15])
def test_step_settling_known_answer(step):
    time, x1 = exponential_step(step, 8e-9)
    found = step_settling(time, x1, 100e-9, 88e-9)
    assert found.t_settle == pytest.approx(8e-9 * math.log(1e3), abs=0.1e-9)
    assert found.tau == pytest.approx(8e-9, rel=0.01)
    assert found.residual == pytest.approx(math.exp(-11), rel=0.03)
    assert found.kick == 1.0
    assert found.linear_fs == pytest.approx(1.0, rel=0.05)
    assert found.settle1 == pytest.approx(found.residual, rel=0.01)

    late = step_settling(*exponential_step(step, 8e-9, delay=10e-9), 100e-9, 88e-9)
    assert late.t_settle - found.t_settle == pytest.approx(10e-9, abs=0.1e-9)
    assert late.residual / found.residual == pytest.approx(math.exp(10 / 8), rel=0.03)


def test_step_settling_slew_from_the_larger_step():
    time, x1 = exponential_step(-0.15, 8e-9)
    ramp = (time, 0.3 - 2 * 0.15 / 8e-9 * np.clip(time - 100e-9, 0, 20e-9), 100e-9)
    found = step_settling(time, x1, 100e-9, 88e-9, slewed=ramp)
    assert found.slew == pytest.approx(2 / 8e-9, rel=0.01)
    assert found.linear_fs == pytest.approx(2.0, rel=0.02)


def test_step_settling_garbled_fails():
    time, x1 = exponential_step(0.15, 8e-9)
    for bad in ((time, np.where(time > 300e-9, np.nan, x1), 100e-9), (time, x1, 550e-9), (time, x1[:-1], 100e-9),
                (time, np.full(time.size, 0.3), 100e-9), (time, x1 + 0.01 * np.sin(time / 1e-9), 100e-9)):
        with pytest.raises(ModelError):
            step_settling(*bad, 88e-9)


# crossover

def integrator_loop(fc, plateau_db=None):
    frequency = np.logspace(1, 10, 181)
    loop = 20 * np.log10(fc / frequency)
    if plateau_db is not None:
        loop = 10 * np.log10(10 ** (loop / 10) + 10 ** (plateau_db / 10))
    return frequency, loop


def test_active_crossover_known_answer():
    assert active_crossover(*integrator_loop(56e6)) == pytest.approx(56e6, rel=1e-3)
    # a plateau p below 0 dB moves the crossing to fc / sqrt(1 - p)
    expected = 56e6 / math.sqrt(1 - 10 ** -1.2)
    assert active_crossover(*integrator_loop(56e6, plateau_db=-12.0)) == pytest.approx(expected, rel=0.01)


def test_plateau_crossing_is_refused():
    frequency, loop = integrator_loop(56e6, plateau_db=0.5)
    loop = loop - 0.7 * (frequency > 150e6) * np.log10(frequency / 150e6)
    crossing = np.flatnonzero((loop[:-1] >= 0) & (loop[1:] < 0))
    assert crossing.size == 1 and frequency[crossing[0]] > 150e6
    assert active_crossover(frequency, loop) is None


def test_active_crossover_before_a_plateau_that_rises_again():
    frequency, loop = integrator_loop(56e6, plateau_db=-3.0)
    loop = loop + 4.0 * (frequency > 1e9)
    assert active_crossover(frequency, loop) == pytest.approx(56e6 / math.sqrt(1 - 10 ** -0.3), rel=0.01)


def test_active_crossover_garbled_fails():
    frequency, loop = integrator_loop(56e6)
    for bad in ((frequency[::-1], loop), (frequency, loop[:-1]), (frequency, np.where(loop < 0, np.nan, loop)),
                (frequency[:2], loop[:2])):
        with pytest.raises(ModelError):
            active_crossover(*bad)


# seed means and the usable range

LEVELS = [-12.0, -6.0, -3.0, -2.0, -1.0, -0.5, 0.0]


def test_peak_and_usable_top_known_answer():
    results = [75.0, 80.0, 84.0, 84.5, 82.0, 80.9, 70.0]
    assert peak_of(LEVELS, results) == (84.5, -2.0)
    assert usable_top(LEVELS, results) == -1.0
    assert usable_top(LEVELS, results, margin=4.0) == -0.5
    assert peak_of(LEVELS[::-1], results[::-1]) == (84.5, -2.0)
    assert usable_top(LEVELS[::-1], results[::-1]) == -1.0


def test_usable_top_stops_at_the_first_drop():
    results = [75.0, 80.0, 84.0, 84.5, 80.0, 83.0, 83.0]
    assert usable_top(LEVELS, results) == -2.0
    assert usable_top(LEVELS, [80.0, 80.0, 80.0, 80.0, 80.0, 80.0, 81.0]) == 0.0


def test_usable_top_garbled_fails():
    for levels, results in ((LEVELS, [80.0] * 6), (LEVELS, [80.0] * 6 + [math.nan]), ([], []),
                            ([-1.0, -1.0], [80.0, 81.0])):
        with pytest.raises(ModelError):
            usable_top(levels, results)
        with pytest.raises(ModelError):
            peak_of(levels, results)


def test_mean_sndr_is_the_mean_over_seeds():
    params = Params(gmn1=1e-4, gmp1=1e-4)
    readings = [sndr(params, -6.0, 2 ** 14, seed) for seed in (0, 1, 2)]
    assert len(set(readings)) == 3
    assert mean_sndr(params, -6.0, 2 ** 14, seeds=(0, 1, 2)) == pytest.approx(np.mean(readings), rel=1e-12)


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


def test_lines_of_numpy_values_read_back():
    params = Params(settle1=np.float64(2e-4), linear1_fs=np.float64(0.78), gmn1=np.float64(1.7e-4), osr=np.int64(128))
    assert "np." not in params.lines()
    assert Params.from_lines(params.lines()) == params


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
                   {"linear1_fs": 0.0}, {"crn1": 0.0}, {"gmp1": -1e-6}, {"cgn1": math.inf}, {"linear1_fs": -math.inf},
                   {"gain1_db": -math.inf}, {"gain1_db": -30.0}, {"cs1": "3e-13"}, {"ktc": 1}):
        with pytest.raises(ModelError):
            Params(**change)
    assert Params(gain1_db=math.inf, swing2_fs=math.inf).leak1 == 1.0
    with pytest.raises(ModelError):
        simulate([0.0, math.nan], Params())
