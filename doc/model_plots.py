#!/usr/bin/env python3
"""Draw the datasheet's spectrum, SNDR and DC transfer plots from a sign-off run of signoff/dhalo.toml."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import figures, loop  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
INPUTS = ["-0.25", "0.0", "0.25"]
AMPLITUDES = np.arange(-60, 1, 3)
SWEEP_CLOCKS = 2 ** 14
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# RUN FOLDERS

def printed(path, name):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", path.read_text())
    if len(found) != 1:
        raise PlotError(f"{path} prints {len(found)} lines of {name}")
    return float(found[0])


def model_runs(runs):
    """Every model run of the sign-off as (corner, sample, folder, SNDR)."""
    found = []
    for folder in sorted((runs / "spec" / "model").glob("*_sample_*")):
        corner, sample = folder.name.rsplit("_sample_", 1)
        found.append((corner, int(sample), folder, printed(folder / "command.log", "sndr_db")))
    if not found:
        raise PlotError(f"no model runs under {runs / 'spec' / 'model'}")
    return found


def shown_runs(runs):
    """The typical corner's first sample and the worst run of the sign-off."""
    found = model_runs(runs)
    typical = [run for run in found if run[0] == "tt"]
    if not typical:
        raise PlotError("no model run at tt")
    return min(typical, key=lambda run: run[1]), min(found, key=lambda run: run[3])


def model_of(folder):
    path = folder / "figures.json"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = json.loads(path.read_text())
    return figures.loop_from(found, found["vdd"]), found["seed"]


def read_codes(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    codes = np.loadtxt(path, ndmin=1)
    if codes.size < 1024 or codes.min() < 0 or codes.max() > loop.LEVELS:
        raise PlotError(f"{path} holds no valid record of codes")
    return codes


# FIGURES

def spectrum(runs, out):
    typical, worst = shown_runs(runs)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, sample, folder, sndr in (typical, worst):
        levels = loop.levels_of(read_codes(folder / "codes.txt"))
        window = np.hanning(levels.size)
        power = np.abs(np.fft.rfft(levels * window)) ** 2 / (window.sum() / 2) ** 2
        frequency = np.arange(power.size) * loop.CLOCK / levels.size
        axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] + 1e-30), linewidth=0.6,
                      label=f"{corner} sample {sample}, {sndr:.1f} dB")
    axes.axvline(loop.BAND / 1e6, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-160, 5)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, "model, -3 dBFS at 2 MHz, 2^16 clocks, Hann window, block figures of the sign-off run",
                fontsize=7, color="0.35")
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=DPI)
    plt.close(figure)


def sndr_sweep(runs, out):
    typical, worst = shown_runs(runs)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, sample, folder, _ in (typical, worst):
        model, seed = model_of(folder)
        sndr = [loop.tone_sndr(model, amplitude, 2e6, SWEEP_CLOCKS, seed)[0] for amplitude in AMPLITUDES]
        axes.plot(AMPLITUDES, sndr, marker="o", markersize=3, label=f"{corner} sample {sample}")
    axes.axhline(56, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR over 8 MHz (dB)")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, "model, 2 MHz tone, 2^14 clocks, block figures of the sign-off run", fontsize=7,
                color="0.35")
    figure.tight_layout()
    figure.savefig(out / "sndr_amplitude.png", dpi=DPI)
    plt.close(figure)


def dc_transfer(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        inputs, errors, model_errors = [], [], []
        for vin in INPUTS:
            folder = runs / "spec" / "modulator" / f"{corner}_vin_{vin}"
            path = folder / "ones.txt"
            if not path.is_file():
                raise PlotError(f"{path} is missing")
            ones = np.loadtxt(path, ndmin=1)
            level = ((2 * ones - loop.LEVELS) / loop.LEVELS * loop.FULL_SCALE).mean()
            model_ones = printed(folder / "command.log", "model_code_mean")
            model_level = (2 * model_ones - loop.LEVELS) / loop.LEVELS * loop.FULL_SCALE
            inputs.append(float(vin))
            errors.append((level - float(vin)) * 1e3)
            model_errors.append((model_level - float(vin)) * 1e3)
        line, = axes.plot(inputs, errors, marker="o", label=f"{corner}, transistors")
        axes.plot(inputs, model_errors, marker="x", linestyle=":", color=line.get_color(), label=f"{corner}, model")
    axes.set_xlabel("DC input (V)")
    axes.set_ylabel("Mean code minus input (mV)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, "extracted comparator, mean of 128 codes after trim; model mean of 2^14 codes",
                fontsize=7, color="0.35")
    figure.tight_layout()
    figure.savefig(out / "dc_transfer.png", dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/dhalo")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()
    try:
        spectrum(options.runs, options.out)
        sndr_sweep(options.runs, options.out)
        dc_transfer(options.runs, options.out)
    except (PlotError, loop.LoopError, OSError, ValueError) as error:
        sys.exit(f"model_plots: {error}")


if __name__ == "__main__":
    main()
