"""Whole modulator on transistors at one dc input (SIGNOFF_DC_FS), one ngspice thread."""

import math
import os
import resource
import shutil
import sys

from spice import (ROOT, SimulationError, TrimError, FOLDER, TEMP, VDD, bench_body, capacitors, code_params, deck,
                   finish, int1_gain, int2_gain, start, trimmed_code)
from watdsm.bitstream import (MeasureError, crossings, dout_bits, largest_droop, mean_power, read_table,
                              triangular_mean)
from watdsm.model import ModelError, Params, dc_mean

# the first bit read is the decision made 31 cycles after the integrators are released: READY rises on the
# 32nd clk rise, and dout then holds the decision of the clk fall before it
MODEL_SKIP = 31

COLUMNS = ["clk", "dout", "ready", "i_vdd", "i_vref", "vrefp"]


def number(name, default):
    """An optional corner parameter from the environment; one that is set must be a finite number."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {text!r}")
    return value


def measure(vrefp):
    time, data = read_table(FOLDER / "dcmean.txt", COLUMNS)
    bits, samples = dout_bits(time, data["clk"], data["dout"], data["ready"], VDD)
    period = samples[1] - samples[0]
    power = mean_power(time, [data["i_vdd"], data["i_vref"]], [VDD, vrefp],
                       samples[0] - period / 2, samples[-1] + period / 2)
    rises = crossings(time, data["clk"], VDD / 2, rising=True)
    droop = largest_droop(time, data["vrefp"], rises[(rises > samples[0] - period) & (rises < samples[-1])])
    mean = triangular_mean(bits)
    print(f"# bits {''.join(map(str, bits))}")
    return mean, power, droop


def model_mean(uin, vrefp, code):
    """The model's mean at this input from this corner's op and ac runs: int1's gain and trip points and the
    capacitors; the rest of the loop ideal and noiseless, as the transient is."""
    gain_db, trip_mv = int1_gain(code)
    gain2_db, _ = int2_gain(code)
    caps = capacitors(code)
    trip = trip_mv * 1e-3
    params = Params(full_scale=vrefp, temp=TEMP, gain1_db=gain_db, gain2_db=gain2_db, ktc=False,
                    cs1=caps["cs1"], ci1=caps["ci1"], ccm1=caps["ccm1"], cs2=caps["cs2"], ci2=caps["ci2"],
                    ccm2=caps["ccm2"], offset1_fs=trip * (caps["cs1"] + caps["ccm1"]) / caps["cs1"] / vrefp)
    print("# model: measured here gain1_db, gain2_db, offset1_fs (int1's trip points), cs1, ci1, ccm1, cs2, ci2, "
          "ccm2; settling complete, no noise, comparator offset 0, swings unbounded")
    return dc_mean(params, uin, skip=MODEL_SKIP, count=128)


def cpu_seconds():
    """User and system time of this command and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        uin = float(os.environ["SIGNOFF_DC_FS"])
    except (KeyError, ValueError):
        print("# dcmean failed: SIGNOFF_DC_FS is not set to a number")
        return 1
    try:
        vrefp = number("SIGNOFF_VREFP", VDD)
        offset = number("SIGNOFF_VICM_OFFSET", 0.0)
    except ValueError as failure:
        print(f"# dcmean failed: {failure}")
        return 1
    if vrefp <= 0:
        print(f"# dcmean failed: SIGNOFF_VREFP must be above 0 V, not {vrefp}")
        return 1
    try:
        code = trimmed_code("dcmean")
        shutil.copy(ROOT / "build" / "rtl" / "dsm_ctrl.vvp", FOLDER / "dsm_ctrl.vvp")
        name = "dcmean"
        params = {"uin": uin, "vref_board": vrefp, "vicm_offset": offset, **code_params(code)}
        finish(name, start(name, deck(name, bench_body(name), params=params)))
        mean, power, droop = measure(vrefp)
        modelled = model_mean(uin, vrefp, code)
    except (SimulationError, MeasureError, TrimError, ModelError) as failure:
        print(f"# dcmean failed: {failure}")
        return 1
    print(f"trim_code = {code}")
    print(f"mean_fs = {mean:+.5f}")
    print(f"err_fs = {abs(mean - uin):.5f}")
    print(f"p_uw = {power * 1e6:.2f}")
    print(f"vref_droop_mv = {droop * 1e3:.4f}")
    print(f"model_mean_fs = {modelled:+.5f}")
    print(f"agree_fs = {abs(modelled - mean):.5f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
