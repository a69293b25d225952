from pathlib import Path

import numpy as np

PERIOD = 3.90625e-9
GRID = 40e-12
RAMP = 100e-12
CURRENT = 12e-6
HERE = Path(__file__).resolve().parent

# Levels per period in mV as the bench holds them, probe periods below the threshold
BENCH_ORDER = [-1, -1, -1, 1, -1, -10, 10, -10, -43, 43, -43, -43]
DOWN_FIRST = [1, 1, 1, -1, 1, 10, -10, 10, 43, -43, 43, 43]


def slow_up(direction, overdrive):
    return 0.60e-9 - 30e-12 * np.log(overdrive) if direction == "up" else 0.58e-9 - 20e-12 * np.log(overdrive)


def slow_down(direction, overdrive):
    return 0.58e-9 - 20e-12 * np.log(overdrive) if direction == "up" else 0.60e-9 - 30e-12 * np.log(overdrive)


def double_slope(direction, overdrive):
    return 0.60e-9 - 60e-12 * np.log(overdrive) + (40e-12 if direction == "down" else 0.0)


def trace(levels, delay, sign=1.0):
    time = np.arange(0.0, (len(levels) - 0.5) * PERIOD, GRID)
    clock = np.zeros_like(time)
    step = np.full_like(time, levels[0] * 1e-3)
    for k in range(len(levels)):
        rise = (k + 0.5) * PERIOD
        clock += 1.2 * (np.clip((time - rise) / RAMP + 0.5, 0, 1) - np.clip((time - rise - PERIOD / 2) / RAMP + 0.5, 0, 1))
        if k > 0:
            step += (levels[k] - levels[k - 1]) * 1e-3 * np.clip((time - k * PERIOD) / RAMP + 0.5, 0, 1)

    # Decisions from the sign of each level, a small drift, and a glitch before every toggle
    state = np.sign(levels[0])
    current = np.full_like(time, state * CURRENT)
    for k in range(1, len(levels)):
        new = np.sign(levels[k])
        if new == state:
            continue
        edge = (k + 0.5) * PERIOD
        overdrive = abs(levels[k])
        middle = edge + delay("up" if new > 0 else "down", overdrive)
        ramp = np.clip((time - middle) / RAMP + 0.5, 0.0, 1.0)
        glitch = np.clip(1.0 - abs(time - edge - 150e-12) / 80e-12, 0.0, 1.0) * 0.9
        fraction = np.maximum(ramp, glitch * (time < middle - RAMP))
        current = np.where(time > edge, state * CURRENT + (new - state) * CURRENT * fraction, current)
        state = new
    current = sign * current + 0.02e-6 * time / 1e-9
    return np.column_stack([time, clock, time, current, time, step])


def write(name, data):
    np.savetxt(HERE / name, data, fmt="%.6e")


if __name__ == "__main__":
    write("latency_slow_up.txt", trace(BENCH_ORDER, slow_up))
    write("latency_slow_down.txt", trace(BENCH_ORDER, slow_down))
    write("latency_double_slope.txt", trace(BENCH_ORDER, double_slope))
    write("latency_down_first.txt", trace(DOWN_FIRST, slow_up))
    write("latency_swapped_sign.txt", trace(BENCH_ORDER, slow_up, sign=-1.0))
