"""Thermometer codes of the modulator, read from the wrdata file of its bench."""

import math

import numpy

FULL_SCALE = 0.5  # differential, volts
LEVELS = 7


class CodeError(ValueError):
    pass


def read_waveforms(path, columns):
    """Time and the named number of vectors from a wrdata file (time and value for each vector)."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CodeError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise CodeError(f"{path}: expected {2 * columns} columns of data, found {table.shape}")
    if not numpy.all(numpy.isfinite(table)):
        raise CodeError(f"{path}: holds a value that is not a number")
    return table[:, 0], table[:, 1::2]


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation; an instant outside the record fails."""
    instants = numpy.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise CodeError("a sampling instant lies outside the simulated time")
    return numpy.column_stack([numpy.interp(instants, time, column) for column in values.T])


def ones(bits, vdd):
    """Number of comparators at 1 in each sample, from the bit voltages."""
    return (numpy.asarray(bits) > vdd / 2).sum(axis=1)


def sampling_instants(first_edge, period, count, end):
    """count instants, three quarters of a period after each of the last rising edges before end."""
    last = math.floor((end - first_edge) / period - 0.75)
    if last + 1 < count:
        raise CodeError(f"the record holds {last + 1} clock periods, fewer than {count}")
    edges = first_edge + period * numpy.arange(last + 1 - count, last + 1)
    return edges + 0.75 * period


def level(count_of_ones):
    """Differential DAC level in volts for a number of ones."""
    return (2 * numpy.asarray(count_of_ones, dtype=float) - LEVELS) / LEVELS * FULL_SCALE


def dc_error_pct(count_of_ones, vin):
    """Error of the mean code against the DC input, in percent of full scale."""
    count_of_ones = numpy.asarray(count_of_ones)
    if count_of_ones.size == 0:
        raise CodeError("no codes")
    if count_of_ones.min() < 0 or count_of_ones.max() > LEVELS:
        raise CodeError("a code lies outside 0 to 7 ones")
    return abs(level(count_of_ones).mean() - vin) / FULL_SCALE * 100
