#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import numba
import numpy
from scipy.linalg import expm

CLOCK = 256e6
BAND = 8e6
LEVELS = 7
STEP = 2 / LEVELS  # threshold and level step, in FS_q at the quantizer and FS at the DAC
RESONATOR = 0.02

# CORNERS (RC product, pure delay in T, closed-loop bandwidths of integrators 1 and 2 in MHz)
# Pure delay is the latency at 10 mV plus the preamplifier lag (latency and preamp_step benches, CI
# run of 37bc24a). Integrator 1 takes the OTA1 loop UGF, integrator 2 its closed-loop bandwidth
# measured with Rz at 3.04 kOhm. ss_rclow is a crossed corner, with OTA figures from make crossed.
CORNERS = {
    "tt": (1.00, 0.1275, 930, 1022),
    "ss_cold": (1.21, 0.188, 996, 948),
    "ss_hot": (1.21, 0.187, 635, 746),
    "ff_cold": (0.81, 0.093, 1233, 1298),
    "ss_rclow": (0.81, 0.19, 938, 900),
}

# The transistor loop at ff_cold fell into a saturating fs/4 cycle that this model only shows with
# more delay, so the peak is also judged with the delay stretched to these values there.
STRETCHED_DELAYS = (0.15, 0.2)


class LoopError(Exception):
    pass


def check_corner(rc, delay, bandwidth1, bandwidth2):
    if not 0.5 < rc < 2:
        raise LoopError(f"RC product {rc} is outside 0.5 to 2")
    if not 0 <= delay < 1:
        raise LoopError(f"pure delay {delay} T is outside one clock")
    if min(bandwidth1, bandwidth2) <= 0:
        raise LoopError("an integrator bandwidth is not positive")


def transition(rc, k1, k2, resonator, bandwidth1, bandwidth2, steps):
    """Exact one-step update of the loop filter for a held DAC level.

    States: integrator 1, integrator 1 as seen through its closed-loop lag, the integral part of
    integrator 2, and the quantizer input through integrator 2's lag.
    """
    scale = 1 / rc
    pole1 = 2 * numpy.pi * bandwidth1 * 1e6 / CLOCK
    pole2 = 2 * numpy.pi * bandwidth2 * 1e6 / CLOCK
    system = numpy.zeros((4, 4))
    drive = numpy.zeros(4)

    # integrator 1 with the resonator feedback from the quantizer input
    system[0, 3] = -scale * resonator
    drive[0] = scale

    # closed-loop lag of integrator 1
    system[1, 0] = pole1
    system[1, 1] = -pole1

    # integrator 2, integral and proportional paths through its lag
    system[2, 1] = k1 * scale
    system[3, 1] = pole2 * k2
    system[3, 2] = pole2
    system[3, 3] = -pole2

    augmented = numpy.zeros((5, 5))
    augmented[:4, :4] = system / steps
    augmented[:4, 4] = drive / steps
    exact = expm(augmented)
    return exact[:4, :4].copy(), exact[:4, 4].copy()


@numba.njit(cache=True)
def simulate(update, drive, steps, delay_steps, dac_weight, signal, start, forced):
    clocks = signal.shape[0] // steps
    state = start.copy()
    level = 0.0
    codes = numpy.zeros(clocks, numpy.int64)
    peaks = numpy.zeros(clocks)
    for clock in range(clocks):
        quantizer = state[3]
        ones = 0
        for threshold in range(LEVELS):
            if quantizer > (threshold - 3) * STEP:
                ones += 1
        if clock < forced.shape[0]:
            ones = forced[clock]
        codes[clock] = ones
        new_level = (ones - 3.5) * STEP
        peak = abs(quantizer)
        for step in range(steps):
            dac = level if step < delay_steps else new_level
            state = update @ state + drive * (signal[clock * steps + step] - dac_weight * dac)
            peak = max(peak, abs(state[3]))
        level = new_level
        peaks[clock] = peak
    return codes, peaks


def run(corner, k1, k2, signal, steps=16, resonator=RESONATOR, start=None, forced=None):
    """Codes and per-clock peak quantizer input (FS_q) for a signal sampled steps times a clock."""
    check_corner(*corner)
    rc, delay, bandwidth1, bandwidth2 = corner
    update, drive = transition(rc, k1, k2, resonator, bandwidth1, bandwidth2, steps)

    # R_ref = 2 (1 + g) R_in lowers the DAC full scale so the mean code equals the input
    dac_weight = 1 / (1 + resonator)
    start = numpy.zeros(4) if start is None else numpy.asarray(start, float)
    forced = numpy.zeros(0, numpy.int64) if forced is None else numpy.asarray(forced, numpy.int64)
    return simulate(update, drive, steps, int(round(delay * steps)), dac_weight, numpy.asarray(signal, float), start,
                    forced)


def tone(amplitude_dbfs, cycles, clocks, steps, phase=0.3):
    time = numpy.arange(clocks * steps) / steps
    return 10 ** (amplitude_dbfs / 20) * numpy.sin(2 * numpy.pi * cycles / clocks * time + phase)


def sqnr_db(levels, cycles):
    """In-band signal to noise with a Hann window; the tone takes cycles - 3 to cycles + 3."""
    levels = numpy.asarray(levels, float)
    clocks = levels.size
    band = int(clocks * BAND / CLOCK)
    if not 4 < cycles < band - 3:
        raise LoopError(f"tone bin {cycles} is not inside the band")
    power = numpy.abs(numpy.fft.rfft(levels * numpy.hanning(clocks))) ** 2
    signal = power[cycles - 3:cycles + 4].sum()
    noise = power[2:band + 1].sum() - signal
    return 10 * numpy.log10(signal / noise)


def worst(values):
    values = list(values)
    if not values:
        raise LoopError("no values")
    return max(values)


def tone_figures(corner, k1, k2, amplitude_dbfs, clocks=2 ** 14, steps=16):
    """Mean SQNR over four tones near 2 MHz and the largest quantizer peak among them."""
    sqnrs, peaks = [], []
    for frequency in (1.7e6, 1.9e6, 2.1e6, 2.3e6):
        cycles = int(round(frequency / CLOCK * clocks)) | 1
        codes, peak = run(corner, k1, k2, tone(amplitude_dbfs, cycles, clocks, steps), steps)
        sqnrs.append(sqnr_db((codes - 3.5) * STEP, cycles))
        peaks.append(peak[200:].max())
    return float(numpy.mean(sqnrs)), worst(peaks)


def dc_peak(corner, k1, k2, clocks=600, steps=64, seed=1):
    """Worst peak at DC inputs from random starts and from forced fs/4 cycles at the rails."""
    generator = numpy.random.default_rng(seed)
    peaks = []
    for dc in (0.5, -0.5, 0.25, -0.25, 0.0):
        cycle = [7, 3, 4, 7] if dc > 0 else [0, 4, 3, 0]
        for trial in range(6):
            start = generator.uniform(-1, 1, 4) * [1, 1, 1, 1.5]
            forced = cycle * 25 if trial >= 4 else None
            _, peak = run(corner, k1, k2, numpy.full(clocks * steps, dc), steps, start=start, forced=forced)
            peaks.append(peak[clocks // 2:].max())
    return worst(peaks)


def scan(pairs):
    rows = []
    for k1, k2 in pairs:
        row = {"k1": k1, "k2": k2}
        for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_rclow"):
            row[f"sqnr_{name}"], _ = tone_figures(CORNERS[name], k1, k2, -3)
            _, row[f"peak_1dbfs_{name}"] = tone_figures(CORNERS[name], k1, k2, -1, clocks=2 ** 12)
        rc, _, bandwidth1, bandwidth2 = CORNERS["ff_cold"]
        row["dc_peak_ff_cold"] = dc_peak(CORNERS["ff_cold"], k1, k2)
        for delay in STRETCHED_DELAYS:
            row[f"dc_peak_ff_cold_{delay}"] = dc_peak((rc, delay, bandwidth1, bandwidth2), k1, k2)
        row["dc_peak_ss_rclow"] = dc_peak(CORNERS["ss_rclow"], k1, k2)
        rows.append(row)
        print(" ".join(f"{key} {value:.2f}" for key, value in row.items()), flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--k1", type=float, nargs="+", default=[0.65])
    parser.add_argument("--k2", type=float, nargs="+", default=[1.3, 1.4, 1.5, 1.6, 1.8])
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    args = parser.parse_args()

    rows = scan([(k1, k2) for k1 in args.k1 for k2 in args.k2])
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "loop.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        sys.exit(f"loop: {error}")
