"""Trim bench: the trim procedure against ngspice at the corner's process, 27 C and 1.2 V."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spice import netlist_cells, schematics_for, stack_devices  # noqa: E402
from watdsm.trim import IQ_TARGET, Tester, TrimError, trim  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = Path(os.environ["SIGNOFF_DIR"])
CORNER_VDD = float(os.environ["SIGNOFF_VDD"])
CORNER_TEMP = float(os.environ["SIGNOFF_TEMP"])
MID_CODE = 8

BIAS = """
ven en 0 {{vdd}}
vt0 t0 0 {v0}
vt1 t1 0 {v1}
vt2 t2 0 {v2}
vt3 t3 0 {v3}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
vim imon 0 {vim}
xb en trim0 trim1 trim2 trim3 imon ok vgnr vgpr vbns vbps vbnc vbpc vdd 0 bias
"""

INT1 = """
vdi vddi 0 {vdd}
xv en hi vcm vcms vdd 0 vcm
ein in 0 vdd 0 0.5
rinp in inp 1k
rinn in inn 1k
rref vdd refp 1k
rhi vddi hi 1k
rlo 0 lo 1k
xi inp inn refp outp outn lo hi lo hi hi lo hi lo lo hi lo hi hi lo
+ vgnr vgpr vbns vbps vbnc vbpc vcm vddi 0 int1
"""


class SimulationError(RuntimeError):
    pass


def simulate(name, temp, vdd, code, body, control):
    bits = {f"v{bit}": f"{{vdd*{(code >> bit) & 1}}}" for bit in range(4)}
    deck = "\n".join([
        f"trim bench {name}",
        f".include {HEADER}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {NETLIST}",
        *schematics_for(body, netlist_cells()),
        "vdd vdd 0 {vdd}",
        BIAS.format(vim="{vdd/2}", **bits),
        body,
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ])
    path = FOLDER / f"{name}.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(text)
    bad = re.search(r"(?m)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|Transient op finished).*$", text, re.I)
    if done.returncode or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else done.returncode})")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)", text))


class SpiceTester(Tester):
    """IMON held at VDD/2, read as the current the pin sinks."""

    def __init__(self):
        self.count = 0

    def read(self, code):
        self.count += 1
        values = simulate(f"imon{self.count}", 27, 1.2, code, "", "op\nlet imon = -i(vim)\nprint imon")
        return values.get("imon")


# each inverter's own stack current, read at its starving devices: int1's supply also feeds its common-mode
# transconductor. a capacitance-only extraction adds no dc path, so on the extraction the current is the
# drawn int1's
STACKS = {"iq_p": "xip", "iq_n": "xin"}


def quiescent(name, temp, vdd, code, sweep=False):
    control = ["op"]
    for key, side in STACKS.items():
        control.append(f"let {key} = abs(" + " + ".join(f"@{device}[ids]" for device in stack_devices(side)["xps"]) + ")")
    control += ["let int1 = -i(vdi)", "let ok = v(ok)", "let imon_mid = -i(vim)", "print iq_p iq_n int1 ok imon_mid"]
    if sweep:
        for label, volts in (("low", "0.1"), ("high", "-0.1")):
            control += [f"alter vim dc = {vdd / 2 - float(volts):.4f}", "op", f"let imon_{label} = -i(vim)", f"print imon_{label}"]
    values = simulate(name, temp, vdd, code, INT1, "\n".join(control))
    try:
        numbers = {key: float(value) for key, value in values.items()}
        if numbers["ok"] < 0.9 * vdd:
            raise SimulationError(f"{name}: bias_ok is low")
        numbers["iq"] = max((numbers[key] for key in STACKS), key=lambda iq: abs(iq - IQ_TARGET))
        return numbers
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{name}: no result for {error}") from None


def main():
    try:
        result = trim(SpiceTester())
        for line in result.log:
            print("# " + line)
        trimmed = quiescent("iq_trimmed", 27, 1.2, result.code, sweep=True)
        untrimmed = quiescent("iq_untrimmed", 27, 1.2, MID_CODE)
        corner = quiescent("iq_corner", CORNER_TEMP, CORNER_VDD, result.code)
    except (SimulationError, TrimError, subprocess.TimeoutExpired) as failure:
        print(f"# trim bench failed: {failure}")
        return 1
    iq = trimmed["iq"]
    spread = [trimmed[f"imon_{label}"] for label in ("low", "mid", "high")]
    print(f"iq_err_pct = {100 * abs(iq - IQ_TARGET) / IQ_TARGET:.3f}")
    print(f"trim_code = {result.code}")
    print(f"in_trim_range = {int(result.in_range)}")
    print(f"imon_err_pct = {result.error_pct:.3f}")
    print(f"untrimmed_pct = {100 * (untrimmed['iq'] - IQ_TARGET) / IQ_TARGET:.3f}")
    print(f"drift_pct = {100 * (corner['iq'] / iq - 1):.3f}")
    print(f"iq_ua = {iq * 1e6:.4f}")
    print(f"imon_flat_pct = {100 * (max(spread) - min(spread)) / abs(spread[1]):.3f}")
    print(f"iq_per_imon = {iq / abs(spread[1]):.3f}")
    print(f"int1_ua = {trimmed['int1'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
