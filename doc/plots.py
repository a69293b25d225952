#!/usr/bin/env python3
"""Draw the DHALO datasheet plots from signoff sim runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_post  # noqa: E402
import settle_post  # noqa: E402

LOOP_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
STARTUP_CORNERS = ["tt", "ss_hot"]
LOOP_FILES = ["loop_dm_v.txt", "loop_dm_i.txt"]

SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# RUN FILES

def run_file(runs, bench, corner, name):
    return runs / f"plot_{bench}_{corner}" / "spec" / bench / corner / name


def check_runs(runs):
    needed = [("ota1", corner, name) for corner in LOOP_CORNERS for name in LOOP_FILES]
    needed += [("startup", corner, "startup.txt") for corner in STARTUP_CORNERS]
    missing = [(bench, corner, run_file(runs, bench, corner, name)) for bench, corner, name in needed
               if not run_file(runs, bench, corner, name).is_file()]
    if not missing:
        return
    lines = [f"{path} is missing" for _, _, path in missing]
    lines.append(f"run from {ROOT}:")
    for bench, corner in dict.fromkeys((bench, corner) for bench, corner, _ in missing):
        lines.append(f"  signoff sim signoff/dhalo.toml {bench} --corner {corner} --out build/s/plot_{bench}_{corner}")
    raise PlotError("\n".join(lines))


def read_loop(runs, corner):
    paths = [run_file(runs, "ota1", corner, name) for name in LOOP_FILES]
    try:
        frequency, (va, vb) = loop_post.read_complex(paths[0], 2)
        frequency_i, (ia, ib) = loop_post.read_complex(paths[1], 2)
    except loop_post.LoopError as error:
        raise PlotError(str(error)) from None
    if len(frequency_i) != len(frequency) or not np.allclose(frequency_i, frequency):
        raise PlotError(f"the ota1 runs at {corner} do not share one frequency scale")
    return frequency, loop_post.double_injection(va, vb, ia, ib)


def read_startup(runs, corner):
    path = run_file(runs, "startup", corner, "startup.txt")
    try:
        time, values = settle_post.read(path, 3)
        settled = max(settle_post.settling_time(time, column) for column in values.T)
    except settle_post.SettleError as error:
        raise PlotError(str(error)) from None
    return time, values, settled


# FIGURES

def caption(figure, bench, corners):
    figure.text(0.01, 0.01, f"schematic, signoff sim {bench} at {', '.join(corners)}",
                fontsize=7, color="0.35")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size / 1000:.1f} kB")


def plot_loop(runs, out):
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    figure.suptitle("OTA1 loop gain in integrator 1", fontsize=11)

    for corner in LOOP_CORNERS:
        frequency, loop = read_loop(runs, corner)
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=corner, linewidth=1.2)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), linewidth=1.2)

    magnitude_axes.axhline(0, color="0.5", linewidth=0.8, linestyle=":")
    phase_axes.axhline(-180, color="0.5", linewidth=0.8, linestyle=":")
    phase_axes.set_yticks(np.arange(-270, 181, 90))

    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    magnitude_axes.legend(fontsize=8, loc="upper right")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
        axes.tick_params(labelsize=8)

    caption(figure, "ota1", LOOP_CORNERS)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "ota1_loop.png")


def plot_startup(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.suptitle("DHALO start-up from a supply ramp", fontsize=11)
    signals = ["v(rref) = I_ref·R_ref", "integrator 1 CM", "integrator 2 CM"]
    colors = ["tab:blue", "tab:orange", "tab:green"]
    styles = ["-", "--"]

    latest = 0
    for corner, style in zip(STARTUP_CORNERS, styles):
        time, values, settled = read_startup(runs, corner)
        latest = max(latest, settled)
        for column, signal, color in zip(values.T, signals, colors):
            axes.plot(time * 1e6, column, style, color=color, linewidth=1.2, label=f"{signal}, {corner}")
        axes.axvline(settled * 1e6, color="0.4", linewidth=0.8, linestyle=style)
        axes.annotate(f"{corner} 1 % at {settled * 1e6:.2f} us", (settled * 1e6, 0.98),
                      xycoords=("data", "axes fraction"), xytext=(3, 0), textcoords="offset points",
                      fontsize=7, color="0.3", rotation=90, va="top")

    # Show three times the slower settling so that the ramp is not squeezed against the axis.
    axes.set_xlim(0, min(time[-1] * 1e6, np.ceil(3 * latest * 1e6)))
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.tick_params(labelsize=8)

    caption(figure, "startup", STARTUP_CORNERS)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "startup.png")


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", type=Path, default=ROOT / "build" / "s",
                        help="folder holding the plot_<bench>_<corner> runs (default build/s)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args()

    try:
        check_runs(arguments.runs)
        plot_loop(arguments.runs, arguments.out)
        plot_startup(arguments.runs, arguments.out)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
