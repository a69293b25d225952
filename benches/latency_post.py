import os
import sys

import numpy as np


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected columns time, v(clk), time, idac, time, v(step)")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    time, clock, current, step = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, clock, current, step


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def mean_between(time, signal, start, stop):
    grid = np.linspace(start, stop, 21)
    return float(np.mean(np.interp(grid, time, signal)))


def step_delays(time, clock, current, step):
    """Delay from the clock edge after each input step to the last midpoint crossing of the DAC current."""
    edges = crossings(time, clock, 0.5 * (clock.max() + clock.min()), rising=True)
    if len(edges) < 2:
        raise ValueError("fewer than two clock edges")
    period = float(np.median(np.diff(edges)))
    window = 0.05 * period
    middle_step = 0.5 * (step.max() + step.min())

    delays = {}
    for direction in ("up", "down"):
        changes = crossings(time, step, middle_step, rising=direction == "up")
        if len(changes) != 1:
            raise ValueError(f"expected one input step {direction}, found {len(changes)}")
        later = edges[edges > changes[0]]
        if len(later) == 0 or later[0] + period - window > time[-1]:
            raise ValueError(f"no full clock period after the input step {direction}")
        edge = later[0]

        # Levels just before the edge and settled one period later
        before = mean_between(time, current, edge - window, edge)
        after = mean_between(time, current, edge + period - 2 * window, edge + period - window)
        if (after > before) != (direction == "up"):
            raise ValueError(f"the DAC current does not follow the input step {direction}")

        # A glitch can cross the midpoint first, so the last crossing counts
        inside = (time >= edge) & (time <= edge + period)
        found = crossings(time[inside], current[inside], 0.5 * (before + after), rising=direction == "up")
        if len(found) == 0:
            raise ValueError(f"no midpoint crossing after the edge at {edge:.4g} s")
        delays[direction] = float(found[-1] - edge)
    return delays


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "latency.txt")
    delays = step_delays(*load(path))
    print(f"up_ns = {delays['up'] * 1e9:.4f}")
    print(f"down_ns = {delays['down'] * 1e9:.4f}")
    print(f"delay_ns = {max(delays.values()) * 1e9:.4f}")


if __name__ == "__main__":
    main(sys.argv)
