#!/usr/bin/env python3
"""Start-up settling time: the latest moment any watched signal is outside 1 % of its final value."""

import os
import sys
from pathlib import Path

import numpy

BAND = 0.01
TAIL = 0.1  # share of the record that must already sit inside the band


class SettleError(ValueError):
    pass


def read(path, columns):
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SettleError(f"{path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 2 * columns or not numpy.all(numpy.isfinite(table)):
        raise SettleError(f"{path}: expected {2 * columns} finite columns, found {table.shape}")
    return table[:, 0], table[:, 1::2]


def settling_time(time, values):
    """Last time a signal lies outside BAND of its final value; fails if the tail of the record moves."""
    final = values[-1]
    if final == 0:
        raise SettleError("a final value of zero has no relative band")
    outside = numpy.abs(values - final) > BAND * abs(final)
    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    if outside[tail].any():
        raise SettleError("the signal still moves in the last tenth of the record")
    late = numpy.nonzero(outside)[0]
    return time[0] if late.size == 0 else time[min(late[-1] + 1, time.size - 1)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, values = read(folder / "startup.txt", 3)
    worst = max(settling_time(time, column) for column in values.T)
    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except SettleError as error:
        sys.exit(f"settle_post: {error}")
