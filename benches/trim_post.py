import os
import sys

import numpy as np

COMPARATORS = range(1, 8)


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected rows of comparator, code, input, decision, threshold")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if not np.all(np.isin(data[:, 0], COMPARATORS)):
        raise ValueError(f"{path}: comparators must be 1 to 7")
    if not np.all(np.isin(data[:, 1], range(16))):
        raise ValueError(f"{path}: codes must be whole numbers from 0 to 15")
    if not np.all(np.isin(data[:, 3], (0, 1))):
        raise ValueError(f"{path}: decisions must be 0 or 1")
    return data


def residual(inputs, decisions, thresholds):
    """Trip point against the ladder threshold, and whether the servo bracketed it.

    A servo that never crossed leaves its farthest input as a bound on the residual.
    """
    relative = inputs - thresholds
    low = relative[decisions == 0]
    high = relative[decisions == 1]
    if len(high) == 0:
        return relative.max(), False
    if len(low) == 0:
        return relative.min(), False
    return 0.5 * (low.max() + high.min()), True


def comparators(data):
    if len({int(np.sum(data[:, 0] == comparator)) for comparator in COMPARATORS}) > 1:
        raise ValueError("the comparators hold different numbers of servo rows, so the servo ended early")
    result = {}
    for comparator in COMPARATORS:
        rows = data[data[:, 0] == comparator]
        if len(rows) < 2:
            raise ValueError(f"too few servo rows for comparator {comparator}")
        codes = np.unique(rows[:, 1])
        if len(codes) != 1:
            raise ValueError(f"comparator {comparator} changed its code during the servo")
        value, bracketed = residual(rows[:, 2], rows[:, 3], rows[:, 4])
        result[comparator] = {"code": int(codes[0]), "residual": value, "bracketed": bracketed}
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "trim.txt")
    result = comparators(load(path))
    for comparator, found in result.items():
        print(f"residual{comparator}_mv = {found['residual'] * 1e3:.4f}")
    for comparator, found in result.items():
        print(f"code{comparator} = {found['code']}")
    print(f"unbracketed = {sum(not found['bracketed'] for found in result.values())}")
    print(f"worst_mv = {max(abs(found['residual']) for found in result.values()) * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv)
