"""Thermometer codes of the modulator, read from the wrdata file of its bench."""

import math

import numpy

FULL_SCALE = 0.5  # differential, volts
QUANTIZER_FULL_SCALE = 0.225  # differential, volts at the quantizer input
LEVELS = 7
TRIM_BITS = 4
CLOCK = 256e6  # Hz
BAND = 8e6  # Hz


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


def agreement_pct(transistor_ones, model_ones):
    """Difference of two mean codes, in percent of full scale."""
    for mean in (transistor_ones, model_ones):
        if not 0 <= mean <= LEVELS:
            raise CodeError(f"mean code {mean} lies outside 0 to 7 ones")
    return abs(level(transistor_ones) - level(model_ones)) / FULL_SCALE * 100


def peak_fsq(time, difference, start, stop):
    """Largest magnitude of the quantizer input between start and stop, in units of its full scale."""
    time = numpy.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if start >= stop or not inside.any() or time[0] > start or time[-1] < stop:
        raise CodeError("the peak window lies outside the simulated time")
    return float(numpy.abs(numpy.asarray(difference)[inside]).max() / QUANTIZER_FULL_SCALE)


def trim_codes(bit_voltages, vdd):
    """Codes of comparators 1 to 7 from one row of trim bit voltages, trim1_3 first."""
    bits = numpy.asarray(bit_voltages, dtype=float)
    if bits.shape != (LEVELS * TRIM_BITS,):
        raise CodeError(f"expected {LEVELS * TRIM_BITS} trim bits, found {bits.shape}")
    if numpy.any(numpy.abs(bits - vdd / 2) < 0.4 * vdd):
        raise CodeError("a trim bit sits between the rails")
    weights = 2 ** numpy.arange(TRIM_BITS - 1, -1, -1)
    return ((bits > vdd / 2).reshape(LEVELS, TRIM_BITS) @ weights).tolist()


def check_start(bits, inverted, controls, vdd):
    """Fails unless every latch starts resolved (d against db) and every control line starts high."""
    bits, inverted, controls = (numpy.asarray(x, dtype=float) for x in (bits, inverted, controls))
    if bits.shape != (LEVELS,) or inverted.shape != (LEVELS,):
        raise CodeError("expected seven latch outputs and seven complements")
    if numpy.any(numpy.abs(bits - inverted) < 0.8 * vdd):
        raise CodeError("a latch starts unresolved: d and db lie within 0.8 vdd of each other")
    if numpy.any(controls < 0.9 * vdd):
        raise CodeError("a control line starts low, so the operating point was not taken in hold")


def coherent_bin(frequency, count):
    """Bin of a tone that makes a whole number of periods in count codes; any other frequency fails."""
    cycles = frequency * count / CLOCK
    if not math.isfinite(cycles) or abs(cycles - round(cycles)) > 1e-6:
        raise CodeError(f"{frequency / 1e6:g} MHz makes {cycles:.4f} periods in {count} codes, not a whole number")
    return round(cycles)


def sndr_db(levels, cycles, half_width=1):
    """Signal to noise and distortion over the band with a Hann window. The tone takes the bins from
    cycles - half_width to cycles + half_width, and noise and distortion the rest of bins 2 to the
    band edge."""
    levels = numpy.asarray(levels, dtype=float)
    count = levels.size
    band = int(count * BAND / CLOCK)
    if levels.ndim != 1 or not numpy.all(numpy.isfinite(levels)):
        raise CodeError("the levels are not one row of numbers")
    if not float(cycles).is_integer() or cycles - half_width < 2 or cycles + half_width > band:
        raise CodeError(f"tone bins {cycles} +- {half_width} do not lie inside the band, bins 2 to {band}")
    cycles = int(cycles)

    # numpy.hanning is the symmetric window, which spreads a coherent tone beyond its three bins
    # (62 dB over 512 codes), so the periodic window is built here.
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(count) / count)
    power = numpy.abs(numpy.fft.rfft(levels * window)) ** 2
    signal = power[cycles - half_width:cycles + half_width + 1].sum()
    noise = power[2:band + 1].sum() - signal
    if not (signal > 0 and noise > 0):
        raise CodeError("no tone or no noise in band")
    return 10 * math.log10(signal / noise)
