"""Model bench: int1's gain, loop bandwidth, settling step and noise and the capacitors at the corner, then the
loop model."""

import math
import sys

import numpy as np

from spice import (FOLDER, STACK, TEMP, VDD, SimulationError, TrimError, bench_body, capacitors, code_params,
                   figure, int1_gain, int2_gain, simulate, stack_devices, trimmed_code, values)
from watdsm.bitstream import MeasureError, crossings, read_table
from watdsm.model import (BOLTZMANN, KELVIN, PEAK_LEVELS, SEEDS, USABLE_MARGIN_DB, ModelError, Params,
                          active_crossover, dynamic_range, level_sndr, peak_of, peak_sndr, step_settling, usable_top)
from watdsm.trim import IQ_TARGET

# integrating phase: phi2 high, half a 5.12 mhz cycle less the two non-overlap gaps and the delayed edges
T_INTEGRATE = 88e-9
# the inverter's linear output range, about mid-supply, each side (the gain bench's second point)
SWING_SIDE = 0.2
# reset current of an int1 inverter against the target
IQ_TOLERANCE = 0.25
WHITE_BAND = (2e6, 2e7)
FLICKER_BAND = (100.0, 2e3)
LOOP_CONTROL = """.control
set num_threads=1
ac dec 20 10 10g
let loop_p = -v(vgp)/v(gip)
let loop_n = -v(vgn)/v(gin)
wrdata loop.txt db(loop_p) 180/pi*cph(loop_p) db(loop_n) 180/pi*cph(loop_n)
.endc
.end
"""


def summer(code):
    """Each state's weight at the comparator against the input's, from the summer's own capacitors."""
    found = values(simulate("summer_ac", bench_body("summer_ac"), params=code_params(code)))
    return figure(found, "ratio_x1", "summer_ac"), figure(found, "ratio_x2", "summer_ac")


def crossover(code):
    """The lower of the two int1 loops' active crossovers in phi2 and the phase margin there, from the stab1
    deck's circuit held in phi2; (None, None) where a side's gain meets 0 dB only on its feed-through."""
    circuit = bench_body("int1_ac").split(".control")[0]
    if ".param p1=1" not in circuit:
        raise MeasureError("int1_ac no longer sets its phase with .param p1")
    simulate("int1_loop", circuit.replace(".param p1=1", ".param p1=0") + LOOP_CONTROL, params=code_params(code))
    frequency, table = read_columns("loop.txt", 4)
    found = []
    for magnitude, phase in ((table[:, 0], table[:, 1]), (table[:, 2], table[:, 3])):
        fc = active_crossover(frequency, magnitude)
        if fc is None:
            return None, None
        found.append((fc, 180 + float(np.interp(math.log10(fc), np.log10(frequency), phase))))
    return min(found)


def int1_step(code):
    """int1's harder step (1 FS from a displaced output) in a short transient, with the 1.7 FS step before it
    for the slew rate."""
    simulate("int1_step", bench_body("int1_step"), params=code_params(code))
    time, columns = read_table(FOLDER / "step.txt", ("x1", "phase"))
    rises = crossings(time, columns["phase"], 0.5, rising=True)
    if rises.size < 2:
        raise MeasureError(f"int1_step: {rises.size} phi2 rises, expected the two steps' at least")
    return time, columns["x1"], rises[-2], rises[-1]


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
    """Input-referred density of one int1 inverter at the reset operating point (white floor and 1/f K),
    its reset current, and its input devices' gm and gate capacitance.

    Each stack device's noise at the output is turned back into a drain current by the output impedance
    and referred to the input by the stack's transconductance, each gate's through its coupling capacitor.
    """
    body, count = noise_body(stack_devices("xip"))
    found = values(simulate("int1_noise", body, params=code_params(code)))
    iq = figure(found, "iq_ua", "int1_noise") * 1e-6
    if abs(iq - IQ_TARGET) > IQ_TOLERANCE * IQ_TARGET:
        raise MeasureError(f"the reset operating point carries {iq * 1e6:.2f} ua, not {IQ_TARGET * 1e6:.0f} ua "
                           f"within {IQ_TOLERANCE:.0%}")
    gate = {side: figure(found, f"cgg_{side}_ff", "int1_noise") * 1e-15 for side in "np"}
    gm_side = {side: figure(found, f"gm_{side}_us", "int1_noise") * 1e-6 for side in "np"}
    gm = (gm_side["n"] * caps["ccn"] / (caps["ccn"] + gate["n"]) + gm_side["p"] * caps["ccp"] / (caps["ccp"] + gate["p"]))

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
    return white, flicker, iq, gm_side, gate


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
    try:
        code = trimmed_code("model")
        caps = capacitors(code)
        ratio_x1, ratio_x2 = summer(code)
        gain_db, trip_mv = int1_gain(code)
        gain2_db, iq2 = int2_gain(code)
        fc, margin = crossover(code)
        white, flicker, iq, gm, gate = inverter_noise(code, caps)
        step_time, step_x1, slewed_start, step_start = int1_step(code)
    except (SimulationError, TrimError, MeasureError, ModelError) as failure:
        print(f"# model failed: {failure}")
        return 1
    measured = ["a1", "a2", "gain1_db", "gain2_db", "cs1", "ci1", "ccm1", "cs2", "ci2", "ccm2", "settle1", "linear1_fs",
                "inv1_density", "inv1_flicker", "inv1_ugb", "comp_noise_fs", "gmn1", "gmp1", "ccn1", "ccp1", "cgn1",
                "cgp1", "crn1", "crp1"]

    # the gate couplings and switches on each virtual ground, about 0.1 pf, from the inverter's sizes
    parasitic = 0.1e-12
    beta1 = caps["ci1"] / (caps["ci1"] + caps["cs1"] + caps["ccm1"] + parasitic)
    beta2 = caps["ci2"] / (caps["ci2"] + caps["cs2"] + caps["ccm2"] + parasitic / 3)
    scale1 = caps["cs1"] / caps["ci1"]
    scale2 = caps["cs2"] / caps["ci2"]

    try:
        step_fs = abs(step_x1[-1] - np.interp(step_start, step_time, step_x1)) / (VDD * scale1)
        step = step_settling(step_time, step_x1, step_start, T_INTEGRATE, step_fs,
                             slewed=(step_time, step_x1, slewed_start))

        # noise bandwidth: the larger of the active crossover and the step's tail, so neither reading lowers it
        closed_loop = max(fc or 0.0, 1 / (2 * math.pi * step.tau))

        params = Params(
            a1=ratio_x1 * scale1, a2=ratio_x2 * scale1 * scale2,
            full_scale=VDD, temp=TEMP, gain1_db=gain_db, gain2_db=gain2_db,
            cs1=caps["cs1"], ci1=caps["ci1"], ccm1=caps["ccm1"], cs2=caps["cs2"], ci2=caps["ci2"], ccm2=caps["ccm2"],
            settle1=step.settle1, linear1_fs=step.linear_fs,
            swing1_fs=2 * SWING_SIDE / (VDD * scale1), swing2_fs=2 * SWING_SIDE / (VDD * scale1 * scale2),
            inv1_density=white, inv1_flicker=flicker, inv1_ugb=closed_loop / beta1, beta1=beta1,
            inv2_density=white * iq / iq2, inv2_ugb=closed_loop / beta1, beta2=beta2, int2_scale=scale1,
            comp_offset_fs=0.0, comp_noise_fs=comparator_noise(caps),
            gmn1=gm["n"], gmp1=gm["p"], ccn1=caps["ccn"], ccp1=caps["ccp"], cgn1=gate["n"], cgp1=gate["p"],
            crn1=caps["crn"], crp1=caps["crp"])

        # the ideal loop draws no noise, so one seed is its mean
        sqnr_ideal, ideal_level = peak_sndr(Params(ktc=False), seeds=(0,))
        results = level_sndr(params)
        sndr_peak, peak_level = peak_of(PEAK_LEVELS, results)
        usable = usable_top(PEAK_LEVELS, results)
        dr = dynamic_range(params)
    except ModelError as failure:
        print(f"# model failed: {failure}")
        return 1

    print(f"trim_code = {code}")
    print(f"sqnr_ideal_db = {sqnr_ideal:.2f}")
    print(f"sqnr_ideal_level_dbfs = {ideal_level:.1f}")
    print(f"# SNDR at each level is the mean over {len(SEEDS)} seeds: "
          + ", ".join(f"{level:g} dBFS {value:.2f} dB" for level, value in zip(PEAK_LEVELS, results)))
    print(f"sndr_peak_db = {sndr_peak:.2f}")
    print(f"sndr_peak_level_dbfs = {peak_level:.1f}")
    print(f"usable_top_dbfs = {usable:.1f}")
    print(f"dr_db = {dr:.2f}")
    print(f"ktc_noise_dbfs2 = {10 * math.log10(params.ktc1_fs2):.2f}")
    print(f"refresh_noise_dbfs2 = {10 * math.log10(params.refresh1_fs2):.2f}")
    print(f"iq_reset_ua = {iq * 1e6:.3f}")
    print(f"inv2_iq_ua = {iq2 * 1e6:.3f}")
    if fc is None:
        print("# int1's phi2 loop gain meets 0 dB only on its feed-through plateau: no active crossover")
    else:
        print(f"int1_crossover_mhz = {fc / 1e6:.3f}")
        print(f"int1_pm_phi2_deg = {margin:.1f}")
    print(f"noise_bandwidth_mhz = {closed_loop * math.pi / 2 / 1e6:.3f}")
    print(f"step_fs = {step_fs:.4f}")
    print(f"step_settle_ns = {step.t_settle * 1e9:.2f}")
    print(f"step_tau_ns = {step.tau * 1e9:.3f}")
    print(f"step_kick = {step.kick:.3f}")
    print(f"step_slew_fs_per_ns = {step.slew * step_fs * 1e-9:.4f}")
    print(f"settle_residual_1fs = {params.residual1(1.0):.4g}")
    print(f"settle_residual_2fs = {params.residual1(2.0):.4g}")
    print(f"trip_diff_mv = {trip_mv:.4f}")
    print(f"inv1_white_nv = {math.sqrt(white) * 1e9:.3f}")
    print(f"inv1_noise_1khz_nv = {math.sqrt(white + flicker / 1e3) * 1e9:.3f}")
    print(f"e1_rms_ufs = {params.noise1_fs * 1e6:.3f}")
    print(params.lines(), end="")
    print(f"# measured at this corner: {', '.join(measured)}; the inverter noise is an estimate from .noise")
    print(f"# usable input range: -{dr:.1f} dBFS up to the highest level whose seed-mean SNDR stays within "
          f"{USABLE_MARGIN_DB:g} dB of the peak, level by level from the peak")
    print("# scaled: inv2_density (int1's by the two inverters' currents); "
          "nominal: "
          "comp_offset_fs (no mismatch at a corner), the parasitic 0.1 pf on each virtual ground, the swings, "
          f"the integrating time {T_INTEGRATE * 1e9:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
