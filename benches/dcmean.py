"""Whole modulator on transistors at one dc input (SIGNOFF_DC_FS), one ngspice thread."""

import os
import shutil
import sys

from spice import ROOT, SimulationError, TrimError, FOLDER, VDD, bench_body, code_params, deck, finish, start, trimmed_code
from watdsm.bitstream import MeasureError, dout_bits, mean_power, read_table, triangular_mean

COLUMNS = ["clk", "dout", "ready", "i_vdd", "i_vrefp"]


def measure():
    time, data = read_table(FOLDER / "dcmean.txt", COLUMNS)
    bits, samples = dout_bits(time, data["clk"], data["dout"], data["ready"], VDD)
    period = samples[1] - samples[0]
    power = mean_power(time, [data["i_vdd"], data["i_vrefp"]], [VDD, VDD],
                       samples[0] - period / 2, samples[-1] + period / 2)
    mean = triangular_mean(bits)
    print(f"# bits {''.join(map(str, bits))}")
    return mean, power


def main():
    try:
        uin = float(os.environ["SIGNOFF_DC_FS"])
    except (KeyError, ValueError):
        print("# dcmean failed: SIGNOFF_DC_FS is not set to a number")
        return 1
    try:
        code = trimmed_code("dcmean")
        shutil.copy(ROOT / "build" / "rtl" / "dsm_ctrl.vvp", FOLDER / "dsm_ctrl.vvp")
        name = "dcmean"
        finish(name, start(name, deck(name, bench_body(name), params={"uin": uin, **code_params(code)})))
        mean, power = measure()
    except (SimulationError, MeasureError, TrimError) as failure:
        print(f"# dcmean failed: {failure}")
        return 1
    print(f"trim_code = {code}")
    print(f"mean_fs = {mean:+.5f}")
    print(f"err_fs = {abs(mean - uin):.5f}")
    print(f"p_uw = {power * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
