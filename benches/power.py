"""Whole modulator at 0 FS, as dcmean runs it, with each block of the top level on a supply net of its own."""

import re
import shutil
import sys

from dcmean import COLUMNS, cpu_seconds
from spice import (ROOT, FOLDER, VDD, SimulationError, TrimError, bench_body, code_params, deck, finish, start,
                   trimmed_code)
from watdsm.bitstream import MeasureError, dout_bits, mean_power, read_table

# the top level's instances, in the order of the printed table
BLOCKS = ["xint1", "xint2", "xsum", "xcmp", "xclk", "xbias", "xvcm", "xctl"]


def metered_top():
    """circuits/watdsm.sp as the subcircuit watdsm_metered: each instance's vdd pin on a net of its own,
    fed from vdd through a 0 V source whose current is that block's supply current."""
    text = re.sub(r"\n\+", " ", (ROOT / "circuits" / "watdsm.sp").read_text())
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() in BLOCKS:
            name = words[0].lower()
            lines.append(f"v{name} vdd vdd_{name} 0")
            line = " ".join(f"vdd_{name}" if word.lower() == "vdd" else word for word in words)
        lines.append(line)
    found = {line.split()[0][1:] for line in lines if line.startswith("vx")}
    if found != set(BLOCKS):
        raise SimulationError(f"the top level's instances are not {', '.join(BLOCKS)}")
    return re.sub(r"(?im)^\.subckt\s+watdsm\s", ".subckt watdsm_metered ", "\n".join(lines), count=1)


def body():
    text = bench_body("dcmean")
    text = text.replace(".include $ROOT/circuits/watdsm.sp", metered_top())
    text = re.sub(r"(?m)^(xdut .*) watdsm$", r"\1 watdsm_metered", text)
    meters = " ".join(f"i(v.xdut.v{block})" for block in BLOCKS)
    text = text.replace("i(vdd) i(vref) v(vrefp)", f"i(vdd) i(vref) v(vrefp) {meters}")
    # klu found no operating point once the eight meters were in (singular at the summer's outputs), where
    # the default solver finds it, so this run alone goes without klu
    text, solvers = re.subn(r"(?m)^(\.option .*xtrtol=7) klu$", r"\1", text)
    if text.count(meters) != 2 or "watdsm_metered\n" not in text or solvers != 1:
        raise SimulationError("the dcmean deck no longer has the lines that this bench rewrites")
    return text


def main():
    try:
        code = trimmed_code("power")
        shutil.copy(ROOT / "build" / "rtl" / "dsm_ctrl.vvp", FOLDER / "dsm_ctrl.vvp")
        params = {"uin": 0.0, "vref_board": VDD, "vicm_offset": 0.0, **code_params(code)}
        finish("dcmean", start("dcmean", deck("power", body(), params=params)))
        time, data = read_table(FOLDER / "dcmean.txt", COLUMNS + BLOCKS)
        _, samples = dout_bits(time, data["clk"], data["dout"], data["ready"], VDD)
        period = samples[1] - samples[0]
        window = (samples[0] - period / 2, samples[-1] + period / 2)
        total = mean_power(time, [data["i_vdd"], data["i_vref"]], [VDD, data["vrefp"].mean()], *window)
        vrefp = mean_power(time, [data["i_vref"]], [data["vrefp"].mean()], *window)
        blocks = {block: mean_power(time, [-data[block]], [VDD], *window) for block in BLOCKS}
    except (SimulationError, MeasureError, TrimError) as failure:
        print(f"# power failed: {failure}")
        return 1
    print(f"trim_code = {code}")
    for block, power in blocks.items():
        print(f"p_{block[1:]}_uw = {power * 1e6:.2f}")
    print(f"p_vrefp_uw = {vrefp * 1e6:.2f}")
    print(f"p_uw = {total * 1e6:.2f}")
    print(f"p_unassigned_uw = {(total - vrefp - sum(blocks.values())) * 1e6:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
