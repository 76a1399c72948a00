"""Trim sweep: each int1 inverter's stack current and the IMON current at every code, at the corner's process, 27 C and 1.2 V."""

import csv
import subprocess
import sys

from trim import FOLDER, IQ_TARGET, SimulationError, quiescent
from watdsm.trim import CODES, TableTester, TrimError, trim

COLUMNS = ["code", "iq_p_ua", "iq_n_ua", "imon_na", "int1_ua"]


def sweep():
    rows = []
    for code in range(CODES):
        values = quiescent(f"code{code}", 27, 1.2, code)
        rows.append({"code": code, "iq_p_ua": values["iq_p"] * 1e6, "iq_n_ua": values["iq_n"] * 1e6,
                     "imon_na": values["imon_mid"] * 1e9, "int1_ua": values["int1"] * 1e6, "iq": values["iq"]})
        print(f"# code {code:2d}: iq_p {values['iq_p'] * 1e6:.4f} ua, iq_n {values['iq_n'] * 1e6:.4f} ua, "
              f"imon {values['imon_mid'] * 1e9:.2f} na")
    return rows


def percent(iq):
    return 100 * (iq - IQ_TARGET) / IQ_TARGET


def main():
    try:
        rows = sweep()
        # the product's search, run on the sweep's own imon readings
        result = trim(TableTester({row["code"]: row["imon_na"] * 1e-9 for row in rows}))
    except (SimulationError, TrimError, subprocess.TimeoutExpired) as failure:
        print(f"# trim sweep failed: {failure}")
        return 1
    for line in result.log:
        print(f"# {line}")

    with open(FOLDER / "trim_sweep.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] if key == "code" else f"{row[key]:.5f}" for key in COLUMNS})

    steps = [100 * (upper["iq"] - lower["iq"]) / IQ_TARGET for lower, upper in zip(rows, rows[1:])]
    print(f"untrimmed_pct = {percent(rows[8]['iq']):.3f}")
    print(f"code0_pct = {percent(rows[0]['iq']):.3f}")
    print(f"code15_pct = {percent(rows[-1]['iq']):.3f}")
    print(f"step_pct = {(rows[-1]['iq'] - rows[0]['iq']) / (CODES - 1) / IQ_TARGET * 100:.3f}")
    print(f"step_min_pct = {min(steps):.3f}")
    print(f"step_max_pct = {max(steps):.3f}")
    print(f"trim_code = {result.code}")
    print(f"in_trim_range = {int(result.in_range)}")
    print(f"iq_err_pct = {abs(percent(rows[result.code]['iq'])):.3f}")
    print(f"iq_per_imon = {rows[8]['iq'] / (rows[8]['imon_na'] * 1e-9):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
