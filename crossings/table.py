"""The crossings' results as rows of an rst list-table, from the run folders and CPU times in build/crossings.

Rows of the specification are quoted as signoff sim judged them. Figures with no row there (the clock
generator, the comparator, settle's sign and the control logic's own checks) are compared with the
block targets of the architecture and the bench's own pass count.
"""

import csv
import re
import sys
from pathlib import Path

OUT = Path("build/crossings")
CROSSINGS = ["ss_cold_hv", "ff_hot_lv", "ss_hot_lv", "ff_cold_hv", "ss_cold_fast_passives", "ff_hot_slow_passives",
             "ss_cold_input_cm_high", "ss_cold_input_cm_low", "ss_cold_vrefp_low"]
BENCHES = ["gain", "settle", "stab1", "stab2", "startup", "trim", "clkgen", "comparator", "ctrl", "dcmean"]
ROW = re.compile(r"(?m)^row (\w+), ([^:]+): (.*)$")

# rows that signoff sim applies at the crossing in place of their own corners: dc_mean_tt repeats
# dc_mean, and power is bounded at typical alone, so it is printed for information
REPEATED = {"dc_mean_tt"}
TYPICAL_ONLY = {"power"}

# bench: [(figure, unit, least, greatest)] for figures that no row judges
TARGETS = {
    "settle": [("sign_ok", "", 1, 1)],
    "clkgen": [("nonoverlap12_ns", "ns", 1.5, 3), ("nonoverlap21_ns", "ns", 1.5, 3),
               ("delay1_ns", "ns", 1, 2), ("delay2_ns", "ns", 1, 2)],
    "comparator": [("t_decide_ns", "ns", 0, 3), ("sign_ok", "", 1, 1), ("dac_ok", "", 1, 1)],
    "ctrl": [("checks_failed", "", 0, 0)],
}

# bench: [(figure, unit)] printed with no limit, for the design review
PRINTED = {"gain": [("inv_gain_hi_db", "dB")]}


def figures(folder):
    """Every 'name = number' line that the bench's deck or command printed."""
    found = {}
    for log in sorted(folder.glob("spec/*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        for name, value in re.findall(r"(?m)^([a-z]\w*) = (\S+)\s*$", log.read_text(errors="replace")):
            try:
                found[name] = float(value)
            except ValueError:
                pass
    return found


def rows(transcript):
    """(figure with its value, limit, verdict) for each row that signoff sim judged."""
    judged = []
    for name, status, rest in ROW.findall(transcript):
        if name in REPEATED:
            continue
        if name in TYPICAL_ONLY:
            status = f"{status}, bounded at tt only"
        found = re.match(r"(\S+ \S*) \((.*)\) at \S+(?: \S+=\S+)*$", rest)
        if found:
            judged.append((f"{name} {found[1].strip()}", found[2], status.replace(" on the schematic", "")))
        else:
            judged.append((f"{name}: {failure(rest)}", "", status))
    return judged


def failure(transcript):
    """Why a run gave no value, in one line."""
    missing = re.search(r"no line '(\w+) = number' was printed", transcript)
    if missing:
        return f"no {missing[1]} printed"
    found = re.search(r"(?m)(?:# )?(\w+ failed: .*?|ngspice: .*?)(?:, and no further retry|;? see |$)", transcript)
    return found[1].rstrip(",. ") if found else "the run failed"


def targets(bench, found, failed):
    compared = []
    for figure, unit, least, greatest in TARGETS.get(bench, []):
        limit = f"target {least:g}" if least == greatest else f"target {least:g} to {greatest:g} {unit}".strip()
        if failed or figure not in found:
            compared.append((f"{figure}: no value", limit, "not measured"))
            continue
        value = found[figure]
        verdict = "met" if least <= value <= greatest else "missed"
        compared.append((f"{figure} {value:.4g} {unit}".strip(), limit, verdict))
    for figure, unit in PRINTED.get(bench, []):
        if not failed and figure in found:
            compared.append((f"{figure} {found[figure]:.4g} {unit}", "none", "printed"))
    return compared


def position(name, names):
    return names.index(name) if name in names else len(names)


def order(transcript):
    parts = transcript.stem.split(".", 2)
    return (parts[0] == "dcmean", position(parts[1], CROSSINGS), parts[1], parts[2:] and float(parts[2]),
            position(parts[0], BENCHES))


def main():
    group = sys.argv[1] if len(sys.argv) > 1 else "all"
    if group not in ("all", "blocks", "dcmean"):
        raise SystemExit("usage: table.py [all|blocks|dcmean]")
    times = {}
    if (OUT / "cpu.csv").exists():
        with (OUT / "cpu.csv").open() as table:
            for row in csv.DictReader(table):
                times[row["run"]] = (row["exit"], float(row["cpu_s"]))
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Bench\n     - Crossing\n     - Figure\n     - Limit\n     - Met\n     - CPU-s")
    for transcript in sorted(OUT.glob("*.txt"), key=order):
        label = transcript.stem
        parts = label.split(".", 2)
        bench, corner = parts[0], parts[1]
        if group != "all" and (bench == "dcmean") != (group == "dcmean"):
            continue
        crossing = corner if len(parts) == 2 else f"{corner}, {parts[2]} FS"
        if label not in times:
            print(f"   * - {bench}\n     - {crossing}\n     - not finished\n     - \n     - \n     - ")
            continue
        text = transcript.read_text(errors="replace")
        failed = times[label][0] != "0"
        judged = rows(text)
        results = judged + targets(bench, figures(OUT / label), failed and not judged)
        if failed and not judged:
            results.insert(0, (failure(text), "", "not measured"))
        for figure, limit, verdict in results:
            print(f"   * - {bench}\n     - {crossing}\n     - {figure}\n     - {limit}\n     - {verdict}\n"
                  f"     - {times[label][1]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
