"""Whole modulator on transistors at three dc inputs, side by side, one ngspice thread each."""

import shutil
import sys

from spice import ROOT, SimulationError, TrimError, FOLDER, VDD, bench_body, code_params, deck, finish, start, trimmed_code
from watdsm.bitstream import MeasureError, dout_bits, mean_power, read_table, triangular_mean

INPUTS = {"m05": -0.5, "0": 0.0, "p05": 0.5}
COLUMNS = ["clk", "dout", "ready", "i_vdd", "i_vrefp"]


def measure(name, uin):
    time, data = read_table(FOLDER / f"{name}.txt", COLUMNS)
    bits, samples = dout_bits(time, data["clk"], data["dout"], data["ready"], VDD)
    period = samples[1] - samples[0]
    power = mean_power(time, [data["i_vdd"], data["i_vrefp"]], [VDD, VDD], samples[0] - period / 2, samples[-1] + period / 2)
    mean = triangular_mean(bits)
    print(f"# dcmean {name}: input {uin:+.2f} fs, mean {mean:+.5f} fs, bits {''.join(map(str, bits))}")
    return mean - uin, power


def main(mode):
    inputs = {"0": 0.0} if mode == "offset" else INPUTS
    try:
        code = trimmed_code(mode)
        shutil.copy(ROOT / "build" / "rtl" / "dsm_ctrl.vvp", FOLDER / "dsm_ctrl.vvp")
        body = bench_body("dcmean")
        runs = {}
        for label, uin in inputs.items():
            name = f"dcmean_{label}"
            text = deck(name, body.replace("dcmean.txt", f"{name}.txt").replace("states.txt", f"{name}_states.txt"), params={"uin": uin, **code_params(code)})
            runs[label] = start(name, text)
        for label, process in runs.items():
            finish(f"dcmean_{label}", process)
        results = {label: measure(f"dcmean_{label}", uin) for label, uin in inputs.items()}
    except (SimulationError, MeasureError, TrimError) as failure:
        print(f"# {mode} failed: {failure}")
        return 1
    print(f"trim_code = {code}")
    if mode == "offset":
        print(f"err_fs = {abs(results['0'][0]):.5f}")
        print(f"mean_fs = {results['0'][0]:+.5f}")
        print(f"p_uw = {results['0'][1] * 1e6:.2f}")
        return 0
    for label in INPUTS:
        print(f"err_{label}_fs = {results[label][0]:.5f}")
    print(f"err_max_fs = {max(abs(error) for error, _ in results.values()):.5f}")
    print(f"p_uw = {results['0'][1] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "dcmean"))
