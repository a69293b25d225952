#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop as model  # noqa: E402

FULL_SCALE = model.FULL_SCALE
FULL_SCALE_Q = 0.225  # V, the quantizer's full scale, unit of every peak below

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


LoopError = model.LoopError


def corner_loop(corner, k1, k2):
    rc, delay, bandwidth1, bandwidth2 = corner
    if not 0.5 < rc < 2:
        raise LoopError(f"RC product {rc} is outside 0.5 to 2")
    if not 0 <= delay < 1:
        raise LoopError(f"pure delay {delay} T is outside one clock")
    if min(bandwidth1, bandwidth2) <= 0:
        raise LoopError("an integrator bandwidth is not positive")
    return model.ideal(rc, delay, bandwidth1 * 1e6, bandwidth2 * 1e6, k1, k2)


def worst(values):
    values = list(values)
    if not values:
        raise LoopError("no values")
    return max(values)


def tone_figures(corner, k1, k2, amplitude_dbfs, clocks=2 ** 14, steps=model.STEPS):
    """Mean SQNR over four tones near 2 MHz and the largest quantizer peak among them."""
    sqnrs, peaks = [], []
    for frequency in (1.7e6, 1.9e6, 2.1e6, 2.3e6):
        cycles = model.coherent_cycles(frequency, clocks)
        codes, peak, _ = model.run(corner_loop(corner, k1, k2), model.tone(amplitude_dbfs, cycles, clocks, steps),
                                   steps)
        sqnrs.append(model.sndr_db(model.levels_of(codes), cycles))
        peaks.append(peak[200:].max() / FULL_SCALE_Q)
    return float(numpy.mean(sqnrs)), worst(peaks)


def dc_peak(corner, k1, k2, clocks=600, steps=model.STEPS, seed=1):
    """Worst peak at DC inputs from random starts and from forced fs/4 cycles at the rails."""
    generator = numpy.random.default_rng(seed)
    peaks = []
    for dc in (0.5, -0.5, 0.25, -0.25, 0.0):
        cycle = [7, 3, 4, 7] if dc > 0 else [0, 4, 3, 0]
        for trial in range(6):
            start = generator.uniform(-1, 1, 4) * [1, 1, 1, 1.5]
            start = numpy.append(start, start[3]) * [FULL_SCALE, FULL_SCALE, FULL_SCALE_Q, FULL_SCALE_Q, FULL_SCALE_Q]
            forced = cycle * 25 if trial >= 4 else None
            _, peak, _ = model.run(corner_loop(corner, k1, k2), numpy.full(clocks * steps, dc * FULL_SCALE), steps,
                                   start=start, forced=forced)
            peaks.append(peak[clocks // 2:].max() / FULL_SCALE_Q)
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
