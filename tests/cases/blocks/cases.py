from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# QUANTIZER SWEEPS
# Settings as the quantizer deck runs them (cal high, code), with known thresholds, offsets at
# code 7.5 and cal low, trim steps and half-LSB shifts, all unequal, in mV.
SETTINGS = {0: (False, 0), 1: (False, 15), 2: (False, 8), 3: (True, 7), 4: (True, 8), 5: (False, 7)}
THRESHOLDS = [-192.5, -128.3, -64.1, 0.0, 64.2, 128.4, 192.6]
RAW = [1.0, -2.0, 0.5, 3.0, -1.5, 2.5, -0.5]
STEPS = [4.0, 4.2, 4.4, 4.6, 4.8, 5.0, 5.2]
HALVES = [2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6]
INPUTS = np.round(np.arange(-0.3, 0.3001, 0.01), 6)


def trip_mv(k, cal, code):
    shift = RAW[k] + STEPS[k] * (code - 7.5)
    return shift - HALVES[k] if cal else THRESHOLDS[k] + shift


def preamplifier(x, trip):
    # Monotonic and bent, so a straight line between two points would miss the zero
    u = np.tanh((x - trip) / 0.1)
    return 0.35 * u + 0.03 * u * u


def sweeps(drop_setting=None, flat=None, moving_tap=False):
    rows = []
    for index, (cal, code) in SETTINGS.items():
        if index == drop_setting:
            continue
        for x in INPUTS:
            amps = []
            for k in range(7):
                amp = preamplifier(x, 1e-3 * trip_mv(k, cal, code))
                if flat == (k, index):
                    amp = 0.2 + 0.01 * x
                amps.append(amp)
            taps = [1e-3 * t for t in THRESHOLDS]
            if moving_tap:
                taps[1] += 1e-3 * x
            rows.append([x, index, x + 1e-9, *amps, *taps])
    return np.array(rows)


def write_table(name, columns, data):
    header = " ".join(columns)
    np.savetxt(HERE / name, data, fmt="%.8e", header=header, comments="")


TRIP_COLUMNS = ["v-sweep", "v(setting)", "input"] + [f"amp{k}" for k in range(1, 8)] + [f"tap{k}" for k in range(1, 8)]

# LATENCY STEPS
# Levels per period in mV as the quantizer deck holds them after its search. The delays of the two
# directions are unequal and flatten above 10 mV, so no straight line in ln(overdrive) fits them.
PERIOD = 3.90625e-9
GRID = 20e-12
RAMP = 60e-12
CURRENT = 8.7e-6
LEVELS = [-0.3, 0.3, -0.3, -1, 1, -1, -10, 10, -10, -43, 43, -43]
UP_NS = {0.3: 0.842, 1: 0.791, 10: 0.703, 43: 0.695}
DOWN_NS = {0.3: 0.611, 1: 0.598, 10: 0.561, 43: 0.559}


def delay(direction, overdrive_mv):
    return 1e-9 * (UP_NS if direction == "up" else DOWN_NS)[overdrive_mv]


def latency(sign=1.0, levels=LEVELS):
    time = np.arange(0.0, (len(levels) + 0.5) * PERIOD, GRID)
    clock = np.zeros_like(time)
    step = np.zeros_like(time)
    for k in range(len(levels) + 1):
        rise = (k + 0.5) * PERIOD
        clock += 1.2 * (np.clip((time - rise) / RAMP + 0.5, 0, 1) - np.clip((time - rise - PERIOD / 2) / RAMP + 0.5, 0, 1))
    previous = 0
    for k, level in enumerate(levels):
        step += (level - previous) * 1e-3 * np.clip((time - k * PERIOD) / 50e-12 + 0.5, 0, 1)
        previous = level

    state = np.sign(levels[0])
    current = np.full_like(time, state * CURRENT)
    for k in range(1, len(levels)):
        new = np.sign(levels[k])
        if new == state:
            continue
        edge = (k + 0.5) * PERIOD
        middle = edge + delay("up" if new > 0 else "down", abs(levels[k]))
        ramp = np.clip((time - middle) / RAMP + 0.5, 0.0, 1.0)
        current = np.where(time > edge, state * CURRENT + (new - state) * CURRENT * ramp, current)
        state = new
    return np.column_stack([time, clock, sign * current, step])


LATENCY_COLUMNS = ["time", "v(clk)", "idac", "step"]


def write_garbled(name, columns, data):
    """A table whose middle row ends in a word in place of a number."""
    write_table(name, columns, data)
    lines = (HERE / name).read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = " ".join(lines[middle].split()[:-1] + ["step"])
    (HERE / name).write_text("\n".join(lines) + "\n")

if __name__ == "__main__":
    write_table("trips.txt", TRIP_COLUMNS, sweeps())
    write_table("trips_missing_setting.txt", TRIP_COLUMNS, sweeps(drop_setting=4))
    write_table("trips_no_crossing.txt", TRIP_COLUMNS, sweeps(flat=(2, 1)))
    write_table("trips_moving_tap.txt", TRIP_COLUMNS, sweeps(moving_tap=True))
    write_table("latency.txt", LATENCY_COLUMNS, latency())
    write_table("latency_swapped_sign.txt", LATENCY_COLUMNS, latency(sign=-1.0))
    write_table("latency_one_overdrive.txt", LATENCY_COLUMNS, latency(levels=[-10, 10, -10, -10]))
    write_table("latency_no_small_step.txt", LATENCY_COLUMNS, latency(levels=LEVELS[3:]))
    write_table("latency_no_step_down.txt", LATENCY_COLUMNS,
                latency(levels=[-0.3, 0.3, 1, -1, 1, 10, -10, 10, 43, -43, 43]))
    write_garbled("latency_garbled_row.txt", LATENCY_COLUMNS, latency())
