import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/dsm_ctrl.sv", "rtl/dsm_ctrl_tb.sv"]
FAILED = -999
TIME_LIMIT_S = 300


class BenchError(Exception):
    pass


def read_failures(log):
    counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"expected one 'failures = N' line, found {len(counts)}")
    if "$finish called" not in log:
        raise BenchError("the testbench did not reach $finish")
    return int(counts[0])


def run(command):
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/rtl_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "dsm_ctrl_tb.vvp"

    try:
        run(["iverilog", "-g2012", "-s", "dsm_ctrl_tb", "-o", str(image), *SOURCES])
        log = run(["vvp", "-n", str(image)])
        failures = read_failures(log)
    except (BenchError, OSError, subprocess.SubprocessError) as failure:
        print(f"# rtl bench failed: {failure}")
        print(f"failures = {FAILED}")
        return 1

    for line in log.splitlines():
        if not line.startswith("failures ="):
            print(line if line.startswith("#") else f"# {line}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
