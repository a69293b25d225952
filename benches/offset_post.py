import os
import sys

import numpy as np

PHASES = {0: "untrimmed", 1: "trimmed"}


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected rows of phase, input, decision, threshold")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if not np.all(np.isin(data[:, 2], (0, 1))):
        raise ValueError(f"{path}: decisions must be 0 or 1")
    return data


def trip_offset(inputs, decisions, thresholds):
    """Trip point against the ladder threshold, from the closest servo inputs on either side."""
    relative = inputs - thresholds
    low = relative[decisions == 0]
    high = relative[decisions == 1]
    if len(low) == 0 or len(high) == 0:
        raise ValueError("the servo never crossed the trip point")
    return 0.5 * (low.max() + high.min())


def offsets(data):
    result = {}
    counts = set()
    for phase, name in PHASES.items():
        rows = data[data[:, 0] == phase]
        if len(rows) == 0:
            raise ValueError(f"no servo rows for the {name} phase")
        counts.add(len(rows))
        result[name] = trip_offset(rows[:, 1], rows[:, 2], rows[:, 3])
    if len(counts) > 1:
        raise ValueError("the phases hold different numbers of servo rows, so one ended early")
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "offset.txt")
    result = offsets(load(path))
    for name in PHASES.values():
        print(f"{name}_signed_mv = {result[name] * 1e3:.4f}")
    for name in PHASES.values():
        print(f"{name}_mv = {abs(result[name]) * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv)
