"""Run benches at the crossings through signoff sim, a few at a time, and record each run's CPU time."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")


def parse(run):
    """BENCH:CORNER or BENCH:CORNER:DC_FS."""
    parts = run.split(":")
    if len(parts) not in (2, 3) or not all(parts):
        raise SystemExit(f"not BENCH:CORNER[:DC_FS]: {run}")
    return parts


def label(parts):
    return ".".join(parts)


def command(parts):
    bench, corner = parts[:2]
    line = ["nice", "-n", "10", "signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
            "-j", "1", "--out", str(OUT / label(parts))]
    if len(parts) == 3:
        line += ["--at", f"dc_fs={parts[2]}"]
    return line


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args()
    queue = [parse(run) for run in args.runs]
    OUT.mkdir(parents=True, exist_ok=True)
    times = OUT / "cpu.csv"
    if not times.exists():
        times.write_text("run,exit,cpu_s,wall_s,finished\n")

    running = {}
    failed = 0
    while queue or running:
        while queue and len(running) < args.jobs:
            parts = queue.pop(0)
            log = open(OUT / f"{label(parts)}.txt", "w")
            log.write(" ".join(command(parts)) + "\n")
            log.flush()
            process = subprocess.Popen(command(parts), stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (process, parts, log, time.monotonic())
            print(f"started {label(parts)}", flush=True)

        # wait4 gives each run's own CPU time, with that of the simulators it waited for
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        process, parts, log, began = running.pop(pid)
        log.close()
        code = process.returncode = os.waitstatus_to_exitcode(status)
        failed += code != 0
        cpu = usage.ru_utime + usage.ru_stime
        with times.open("a") as table:
            table.write(f"{label(parts)},{code},{cpu:.1f},{time.monotonic() - began:.1f},"
                        f"{time.strftime('%Y-%m-%dT%H:%M:%SZ', time.gmtime())}\n")
        print(f"finished {label(parts)}: exit {code}, {cpu:.0f} CPU-s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
