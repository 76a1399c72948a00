"""Long model runs: the spectrum at the peak level and SNDR against input level, for parameter sets."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from watdsm.model import (BOLTZMANN, KELVIN, SEEDS, USABLE_MARGIN_DB, ModelError, Params, band_powers, dynamic_range,
                          level_sndr, peak_sndr, simulate, sine, spectrum_sndr, usable_top)

POINTS = 2 ** 16
SWEEP_LEVELS = tuple(range(-80, -12, 4)) + tuple(np.arange(-12.0, 0.25, 0.5))
STATE_LEVELS = (-6.0, -3.0, -1.0)
SNDR_LIMIT = 68.0


def budget_params():
    """The loop at the blocks' limits and the noise budget, with the default capacitors."""
    ideal = Params()
    kt = BOLTZMANN * (ideal.temp + KELVIN)
    full_scale = 1.2

    # closed-loop bandwidth for 0.1 % in 70 ns
    settle_time = 70e-9
    closed_loop = math.log(1e3) / (2 * math.pi * settle_time)
    beta1 = ideal.ci1 / (ideal.ci1 + ideal.cs1 + ideal.ccm1)
    beta2 = ideal.ci2 / (ideal.ci2 + ideal.cs2 + ideal.ccm2)

    # two inverters sample as much as 4kT/Cs
    density1 = (4 * kt / ideal.cs1) / (2 * (math.pi / 2) * closed_loop)
    density2 = (4 * kt / ideal.cs2) / (2 * (math.pi / 2) * closed_loop)

    # swing of 0.40 V differential, states scaled by k1 = 8 and k2 = 20
    swing = 0.40
    return Params(full_scale=full_scale, gain1_db=34.0, gain2_db=34.0, settle1=1e-3,
                  swing1_fs=swing * 8 / full_scale, swing2_fs=swing * 20 / full_scale,
                  inv1_density=density1, inv1_ugb=closed_loop / beta1, beta1=beta1,
                  inv2_density=density2, inv2_ugb=closed_loop / beta2, beta2=beta2,
                  int2_scale=ideal.cs1 / ideal.ci1, comp_offset_fs=5e-3 * 31 / full_scale)


BUILT_IN = {
    "ideal": (lambda: Params(ktc=False), "ideal loop, no noise"),
    "budget": (budget_params, "noise from the noise budget"),
}


def load(name):
    """(name, params, noise label) for a built-in set or a file of param_ lines."""
    if name in BUILT_IN:
        make, label = BUILT_IN[name]
        return name, make(), label
    path = Path(name)
    try:
        params = Params.from_lines(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if params.inv1_density > 0 or params.inv2_density > 0:
        label = "inverter noise: estimate from .noise"
    elif params.ktc:
        label = "kT/C noise only"
    else:
        label = "no noise"
    return path.stem, params, label


def run_spectrum(params, level):
    u, fin_bin = sine(POINTS, params, level)
    v = simulate(u, params)["v"]
    window = np.hanning(POINTS + 1)[:-1]
    power = np.abs(np.fft.rfft(window * v)) ** 2 / (np.sum(window) / 2) ** 2
    frequency = np.arange(power.size) * params.fs / POINTS
    signal, noise = band_powers(v, params, fin_bin)
    return frequency, power, spectrum_sndr(v, params, fin_bin), noise


def state_peaks(params):
    peaks = {}
    for level in STATE_LEVELS:
        result = simulate(sine(POINTS, params, level)[0], params)
        peaks[level] = (np.abs(result["x1"]).max(), np.abs(result["x2"]).max())
    return peaks


def spectrum_figures(sets, figure_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = []
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, params, label in sets:
        peak, level = peak_sndr(params)
        frequency, power, measured, noise = run_spectrum(params, level)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6,
                      label=f"{name} ({label}), {level:g} dBFS, seed 0 SNDR {measured:.1f} dB")
        lines.append(f"{name}: spectrum at {level:g} dBFS (peak of the seed means), seed 0 SNDR {measured:.1f} dB, "
                     f"in-band noise {10 * math.log10(noise):.1f} dBFS^2 ({label})")

    band = sets[0][1].band
    axes.axvline(band, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(sets[0][1].fs / POINTS, sets[0][1].fs / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, full-scale sine = 0)")
    axes.set_title(f"model spectrum, 1 kHz sine at the peak level, {POINTS} points", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(figure_path)
    plt.close(figure)
    return lines


def level_figures(sets, figure_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines, columns = [], []
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, params, label in sets:
        results = level_sndr(params, SWEEP_LEVELS, POINTS)
        peak_index = int(np.argmax(results))
        axes.plot(SWEEP_LEVELS, results, marker=".", linewidth=0.8, label=f"{name} ({label})")

        peaks = state_peaks(params)
        lines.append(f"{name}: peak SNDR {results[peak_index]:.1f} dB at {SWEEP_LEVELS[peak_index]:g} dBFS "
                     f"on the sweep, dynamic range {dynamic_range(params):.1f} dB, usable up to "
                     f"{usable_top(SWEEP_LEVELS, results):g} dBFS ({label})")
        lines.append(f"{name}: " + ", ".join(f"x1 {x1:.2f} FS and x2 {x2:.2f} FS at {level:g} dBFS"
                                             for level, (x1, x2) in peaks.items()))
        columns.append(results)

    axes.axhline(SNDR_LIMIT, color="gray", linestyle="--", linewidth=0.8, label="the specification's peak SNDR limit")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"model SNDR against input level, mean of {len(SEEDS)} seeds, 1 kHz sine, {POINTS} points, Hann",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(figure_path)
    plt.close(figure)

    lines += ["", f"SNDR (dB, mean of {len(SEEDS)} seeds) against input level (dBFS):",
              "level " + " ".join(f"{name:>8}" for name, _, _ in sets)]
    for row, level in enumerate(SWEEP_LEVELS):
        lines.append(f"{level:5g} " + " ".join(f"{column[row]:8.1f}" for column in columns))
    return lines


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)doc/model_*"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"{head} with local changes" if dirty else head


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=("spectrum", "levels", "all"))
    parser.add_argument("sets", nargs="+", help="ideal, budget or a file of param_ lines")
    parser.add_argument("--doc", default="doc", help="folder for the figures and the record")
    parser.add_argument("--command", default=None, help="the command named on the record's first line")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.doc)

    sets, lines = [], []
    for name in arguments.sets:
        try:
            sets.append(load(name))
        except ModelError as error:
            lines.append(f"{name}: FAILED, {error}")
    if sets:
        if arguments.run in ("spectrum", "all"):
            lines += spectrum_figures(sets, folder / "model_spectrum.png")
        if arguments.run in ("levels", "all"):
            lines += level_figures(sets, folder / "model_sndr_levels.png")

    for line in lines:
        print(line)
    if arguments.run == "all":
        command = arguments.command or "python -m watdsm.longrun " + " ".join(argv or sys.argv[1:])
        header = [f"Generated by `{command}` at commit {revision()}; model, {POINTS} points, Hann window, "
                  f"SNDR the mean of {len(SEEDS)} seeds at each level, usable up to the highest level within "
                  f"{USABLE_MARGIN_DB:g} dB of the peak."]
        for name, params, label in sets:
            header += ["", f"Parameters of {name} ({label}):"] + params.lines().splitlines()
        (folder / "model_long_runs.txt").write_text("\n".join(header + ["", "Results:"] + lines) + "\n")
    return 1 if len(sets) < len(arguments.sets) else 0


if __name__ == "__main__":
    sys.exit(main())
