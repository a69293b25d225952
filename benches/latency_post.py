import os
import sys

import numpy as np

REFERENCE_MV = 10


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


def input_steps(time, step, period):
    """Every crossing of the threshold, with its direction and overdrive in mV."""
    found = []
    for rising in (True, False):
        for moment in crossings(time, step, 0.0, rising):
            before = float(np.interp(moment - 0.25 * period, time, step))
            after = float(np.interp(moment + 0.25 * period, time, step))
            if abs(before + after) > 0.05 * abs(after):
                raise ValueError(f"step at {moment:.4g} s is not symmetric about the threshold")
            found.append((moment, "up" if rising else "down", abs(after) * 1e3))
    return sorted(found)


def overdrive_key(millivolts):
    """Overdrive in mV to 0.1 mV, whole millivolts as ints, so that 10 mV still keys and prints as 10."""
    key = round(millivolts, 1)
    return int(key) if key == int(key) else key


def step_delays(time, clock, current, step):
    """Clock edge after each input step to the last midpoint crossing of the DAC current, by direction and overdrive."""
    edges = crossings(time, clock, 0.5 * (clock.max() + clock.min()), rising=True)
    if len(edges) < 2:
        raise ValueError("fewer than two clock edges")
    period = float(np.median(np.diff(edges)))
    window = 0.05 * period

    delays = {}
    for moment, direction, overdrive in input_steps(time, step, period):
        key = (direction, overdrive_key(overdrive))
        if key in delays:
            raise ValueError(f"two steps {direction} at {overdrive:.3g} mV")
        later = edges[edges > moment]
        if len(later) == 0 or later[0] + period - window > time[-1]:
            raise ValueError(f"no full clock period after the input step at {moment:.4g} s")
        edge = later[0]

        # Levels just before the edge and settled before the next one
        before = mean_between(time, current, edge - window, edge)
        after = mean_between(time, current, edge + period - 2 * window, edge + period - window)
        if (after > before) != (direction == "up"):
            raise ValueError(f"the DAC current does not follow the input step at {moment:.4g} s")

        # A glitch can cross the midpoint first, so the last crossing counts
        inside = (time >= edge) & (time <= edge + period - window)
        found = crossings(time[inside], current[inside], 0.5 * (before + after), rising=direction == "up")
        if len(found) == 0:
            raise ValueError(f"no midpoint crossing after the edge at {edge:.4g} s")
        delays[key] = float(found[-1] - edge)

    overdrives = sorted({overdrive for _, overdrive in delays})
    if len(overdrives) < 2 or any(("up", od) not in delays or ("down", od) not in delays for od in overdrives):
        raise ValueError(f"need an up and a down step at two or more overdrives, found {sorted(delays)}")
    if REFERENCE_MV not in overdrives:
        raise ValueError(f"no steps at {REFERENCE_MV} mV of overdrive")
    return delays


def summary(delays):
    overdrives = sorted({overdrive for _, overdrive in delays})
    log_overdrive = np.log(overdrives)
    figures = {}
    slopes = []
    for direction in ("up", "down"):
        values = [delays[(direction, od)] for od in overdrives]
        slopes.append(abs(np.polyfit(log_overdrive, values, 1)[0]))
        for od, value in zip(overdrives, values):
            figures[f"{direction}{str(od).replace('.', 'p')}_ns"] = value * 1e9
    figures["delay_ns"] = max(delays[("up", REFERENCE_MV)], delays[("down", REFERENCE_MV)]) * 1e9
    figures["slope_ps"] = max(slopes) * 1e12
    figures["skew_ps"] = max(abs(delays[("up", od)] - delays[("down", od)]) for od in overdrives) * 1e12
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "latency.txt")
    for name, value in summary(step_delays(*load(path))).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
