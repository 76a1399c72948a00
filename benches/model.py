"""Model bench: int1's gain, loop bandwidth and noise and the capacitors at the corner, then the loop model."""

import math
import re
import sys

import numpy as np

from spice import (FOLDER, STACK, TEMP, VDD, SimulationError, TrimError, bench_body, capacitors, code_params, figure,
                   int1_gain, simulate, stack_devices, trimmed_code, values)
from watdsm.bitstream import MeasureError, read_table
from watdsm.model import BOLTZMANN, KELVIN, ModelError, Params, dynamic_range, peak_sndr
from watdsm.trim import IQ_TARGET

# integrating phase: phi2 high, half a 5.12 mhz cycle less the two non-overlap gaps and the delayed edges
T_INTEGRATE = 88e-9
# the inverter's linear output range, about mid-supply, each side (the gain bench's second point)
SWING_SIDE = 0.2
# reset current of an int1 inverter against the target
IQ_TOLERANCE = 0.25
WHITE_BAND = (2e6, 2e7)
FLICKER_BAND = (100.0, 2e3)


def summer(code):
    """Each state's weight at the comparator against the input's, from the summer's own capacitors."""
    found = values(simulate("summer_ac", bench_body("summer_ac"), params=code_params(code)))
    return figure(found, "ratio_x1", "summer_ac"), figure(found, "ratio_x2", "summer_ac")


def crossover(code):
    """The lower of the two int1 loops' crossover frequencies in phi2, and the phase margin there."""
    text = simulate("int1_ac", bench_body("int1_ac"), params=code_params(code))
    found = re.findall(r"(?m)^phi1 0 side \d: margin (\S+) deg, taken at (\S+) hz", text)
    if len(found) != 2:
        raise MeasureError("int1_ac printed no phi2 crossover for both sides")
    return min(float(f) for _, f in found), min(float(m) for m, _ in found)


def read_columns(name, count):
    """A wrdata file's sweep and its count columns, with at least ten finite rows."""
    frequency, columns = read_table(FOLDER / name, range(count))
    table = np.column_stack([columns[index] for index in range(count)])
    if frequency.size < 10 or not (np.isfinite(frequency).all() and np.isfinite(table).all()):
        raise MeasureError(f"{name}: expected at least 10 rows of finite numbers, got {frequency.size}")
    return frequency, table


def noise_body(devices):
    def total(role, quantity):
        return " + ".join(f"@{device}[{quantity}]" for device in devices[role])

    stack = [f"let iq_ua = 1e6*abs({total('xps', 'ids')})",
             f"let gm_n_us = 1e6*({total('xni', 'gm')})", f"let gm_p_us = 1e6*({total('xpi', 'gm')})",
             f"let cgg_n_ff = 1e15*({total('xni', 'cgg')})", f"let cgg_p_ff = 1e15*({total('xpi', 'cgg')})",
             "print iq_ua gm_n_us gm_p_us cgg_n_ff cgg_p_ff"]
    every = [device for role in STACK for device in devices[role]]
    noise = ["wrdata stack.txt " + " ".join(f"onoise_{device}" for device in every)]
    body = bench_body("int1_noise")
    body = body.replace("* stack: the bench writes the device lines here", "\n".join(stack))
    return body.replace("* noise: the bench writes the device lines here", "\n".join(noise)), len(every)


def inverter_noise(code, caps):
    """Input-referred density of one int1 inverter at the reset operating point: white floor and 1/f K.

    Each stack device's noise at the output is turned back into a drain current by the output impedance
    and referred to the input by the stack's transconductance, each gate's through its coupling capacitor.
    """
    body, count = noise_body(stack_devices("xip"))
    found = values(simulate("int1_noise", body, params=code_params(code)))
    iq = figure(found, "iq_ua", "int1_noise") * 1e-6
    if abs(iq - IQ_TARGET) > IQ_TOLERANCE * IQ_TARGET:
        raise MeasureError(f"the reset operating point carries {iq * 1e6:.2f} ua, not {IQ_TARGET * 1e6:.0f} ua "
                           f"within {IQ_TOLERANCE:.0%}")
    coupling_n = caps["ccn"] / (caps["ccn"] + figure(found, "cgg_n_ff", "int1_noise") * 1e-15)
    coupling_p = caps["ccp"] / (caps["ccp"] + figure(found, "cgg_p_ff", "int1_noise") * 1e-15)
    gm = (figure(found, "gm_n_us", "int1_noise") * coupling_n + figure(found, "gm_p_us", "int1_noise") * coupling_p) * 1e-6

    frequency, stack = read_columns("stack.txt", count)
    frequency_z, impedance = read_columns("impedance.txt", 1)
    if not np.allclose(frequency, frequency_z):
        raise MeasureError("the noise and impedance sweeps differ")
    density = np.sum(stack ** 2, axis=1) / (impedance[:, 0] * gm) ** 2

    white = float(np.mean(density[(frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])]))
    low = (frequency >= FLICKER_BAND[0]) & (frequency <= FLICKER_BAND[1])
    flicker = float(np.mean((density[low] - white) * frequency[low]))
    if not (white > 0 and flicker >= 0):
        raise MeasureError(f"no noise floor in the sweep (white {white:.3g}, 1/f {flicker:.3g})")
    return white, flicker, iq


def comparator_noise(caps):
    """The summer's sampled kT/C on both comparator inputs, doubled for the latch's own noise, in FS of y.

    ngspice has no noise analysis of a regenerating latch, so the latch is taken equal to the sampling
    that feeds it. y reaches the comparator scaled by cb3 over the summer's total capacitance.
    """
    total = caps["ca1"] + caps["ca2"] + caps["cb3"]
    kt = BOLTZMANN * (TEMP + KELVIN)
    volts = math.sqrt(2 * 2 * kt / total)
    return volts * total / (caps["cb3"] * VDD)


def main():
    measured = []
    try:
        code = trimmed_code("model")
        caps = capacitors(code)
        ratio_x1, ratio_x2 = summer(code)
        gain_db, trip_mv = int1_gain(code)
        fc, margin = crossover(code)
        white, flicker, iq = inverter_noise(code, caps)
    except (SimulationError, TrimError, MeasureError) as failure:
        print(f"# model failed: {failure}")
        return 1
    measured += ["a1", "a2", "gain1_db", "cs1", "ci1", "ccm1", "cs2", "ci2", "ccm2", "settle1", "inv1_density", "inv1_flicker",
                 "inv1_ugb", "comp_noise_fs"]

    # the gate couplings and switches on each virtual ground, about 0.1 pf, from the inverter's sizes
    parasitic = 0.1e-12
    beta1 = caps["ci1"] / (caps["ci1"] + caps["cs1"] + caps["ccm1"] + parasitic)
    beta2 = caps["ci2"] / (caps["ci2"] + caps["cs2"] + caps["ccm2"] + parasitic / 3)
    scale1 = caps["cs1"] / caps["ci1"]
    scale2 = caps["cs2"] / caps["ci2"]
    try:
        params = Params(
            a1=ratio_x1 * scale1, a2=ratio_x2 * scale1 * scale2,
            full_scale=VDD, temp=TEMP, gain1_db=gain_db, gain2_db=gain_db,
            cs1=caps["cs1"], ci1=caps["ci1"], ccm1=caps["ccm1"], cs2=caps["cs2"], ci2=caps["ci2"], ccm2=caps["ccm2"],
            settle1=math.exp(-2 * math.pi * fc * T_INTEGRATE),
            swing1_fs=2 * SWING_SIDE / (VDD * scale1), swing2_fs=2 * SWING_SIDE / (VDD * scale1 * scale2),
            inv1_density=white, inv1_flicker=flicker, inv1_ugb=fc / beta1, beta1=beta1,
            inv2_density=white * IQ_TARGET / 3e-6, inv2_ugb=fc / beta1, beta2=beta2, int2_scale=scale1,
            comp_offset_fs=0.0, comp_noise_fs=comparator_noise(caps))
        sqnr_ideal, ideal_level = peak_sndr(Params(ktc=False))
        sndr_peak, peak_level = peak_sndr(params)
        dr = dynamic_range(params)
    except ModelError as failure:
        print(f"# model failed: {failure}")
        return 1

    print(f"trim_code = {code}")
    print(f"sqnr_ideal_db = {sqnr_ideal:.2f}")
    print(f"sqnr_ideal_level_dbfs = {ideal_level:.1f}")
    print(f"sndr_peak_db = {sndr_peak:.2f}")
    print(f"sndr_peak_level_dbfs = {peak_level:.1f}")
    print(f"dr_db = {dr:.2f}")
    print(f"iq_reset_ua = {iq * 1e6:.3f}")
    print(f"int1_crossover_mhz = {fc / 1e6:.3f}")
    print(f"int1_pm_phi2_deg = {margin:.1f}")
    print(f"trip_diff_mv = {trip_mv:.4f}")
    print(f"inv1_white_nv = {math.sqrt(white) * 1e9:.3f}")
    print(f"inv1_noise_1khz_nv = {math.sqrt(white + flicker / 1e3) * 1e9:.3f}")
    print(f"e1_rms_ufs = {params.noise1_fs * 1e6:.3f}")
    print(params.lines(), end="")
    print(f"# measured at this corner: {', '.join(measured)}; the inverter noise is an estimate from .noise")
    print("# nominal: gain2_db (int2's inverter is int1's, scaled), inv2_density (int1's scaled by the current), "
          "comp_offset_fs (no mismatch at a corner), the parasitic 0.1 pf on each virtual ground, the swings, "
          f"the integrating time {T_INTEGRATE * 1e9:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
