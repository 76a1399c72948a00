import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("setup_slack_ns", "hold_slack_ns", "power_slow_uw", "power_fast_uw")
FAILED = -999
TIME_LIMIT_S = 900
STAGE = "ihp-sg13g2/dsm_ctrl/base"


class FlowError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in FIGURES:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name} is {value.strip()}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise FlowError(f"no value for {', '.join(missing)}")
    return figures


def read_route_violations(log):
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the router's log has no violation count")
    return int(counts[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow_bench")).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                   f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
        with open(folder / "flow.log", "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
        if result.returncode != 0:
            raise FlowError(f"the flow exited with {result.returncode}, see {folder / 'flow.log'}")
        figures = read_figures((work / "reports" / STAGE / "figures.txt").read_text())
        violations = read_route_violations((work / "logs" / STAGE / "5_2_route.log").read_text())
    except (FlowError, OSError, subprocess.SubprocessError) as failure:
        print(f"# flow bench failed: {failure}")
        for name in ("setup_slack_ns", "hold_slack_ns", "route_violations"):
            print(f"{name} = {FAILED}")
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
