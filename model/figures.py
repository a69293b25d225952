import math

from model.loop import LEVELS, SOURCE_OHM, Loop, LoopError

TRIM_CODES = 16
TRIM_MIDDLE = 7.5  # raw_offset_mv is the mean of codes 7 and 8, with the half-LSB unit on

# Integrator outputs swing to about 0.15 V from either rail on each side. This is an estimate from
# the OTA output stages, not a block simulation, and it only matters in overload.
RAIL_MARGIN = 0.15

SCALARS = ("r_in_ohm", "c1_f", "r_g_ohm", "r2_ohm", "c2_f", "r_z_ohm", "ota1_gain_db", "ota2_gain_db", "ota1_ugf_mhz",
           "int2_pole_mhz", "preamp_tau_ns", "noise_nv")
LISTS = ("dac_step_ua", "thresholds_mv", "raw_offset_mv", "trim_step_mv")


def number(figures, name):
    if name not in figures:
        raise LoopError(f"block figure {name} is missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"block figure {name} is not a finite number: {value!r}")
    return float(value)


def series(figures, name, count):
    if name not in figures:
        raise LoopError(f"block figure {name} is missing")
    values = figures[name]
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise LoopError(f"block figure {name} does not hold {count} values: {values!r}")
    return tuple(number({name: value}, name) for value in values)


def seven(figures, name):
    return series(figures, name, LEVELS)


def delay_table(figures):
    """The loop's delay fields from the overdrives (mV) and the delays up and down (ns) at each."""
    found = figures.get("latency_overdrive_mv")
    if not isinstance(found, (list, tuple)):
        raise LoopError(f"block figure latency_overdrive_mv is missing or not a list: {found!r}")
    count = len(found)
    return dict(delay_overdrives=tuple(1e-3 * od for od in series(figures, "latency_overdrive_mv", count)),
                delays_up=tuple(1e-9 * delay for delay in series(figures, "latency_up_ns", count)),
                delays_down=tuple(1e-9 * delay for delay in series(figures, "latency_down_ns", count)))


def residual(raw, step):
    """Trip point left by the search over the 16 codes once cal falls and the half-LSB unit is on.

    The search stops at the code where its decision at zero input turns, half a step from zero with
    the half unit off, so with it on the trip point nearest zero remains. The preamplifier balance
    leaves the latch offset out, which the search removes with the rest."""
    trips = [raw + (code - TRIM_MIDDLE) * step for code in range(TRIM_CODES)]
    return min(trips, key=abs)


def loop_from(figures, vdd):
    """The model's loop from the block figures of one corner and mismatch sample."""
    values = {name: number(figures, name) for name in SCALARS}
    steps = seven(figures, "dac_step_ua")
    thresholds = seven(figures, "thresholds_mv")
    raws = seven(figures, "raw_offset_mv")
    trim_steps = seven(figures, "trim_step_mv")
    if not 0.5 < vdd < 2:
        raise LoopError(f"supply {vdd} V is outside 0.5 to 2 V")

    offsets = tuple(residual(raw, step) * 1e-3 for raw, step in zip(raws, trim_steps))
    return Loop(
        r_in=values["r_in_ohm"], c1=values["c1_f"], r_g=values["r_g_ohm"],
        r2=values["r2_ohm"], c2=values["c2_f"], r_z=values["r_z_ohm"],
        gain1=10 ** (values["ota1_gain_db"] / 20), gain2=10 ** (values["ota2_gain_db"] / 20),
        bandwidth1=values["ota1_ugf_mhz"] * 1e6, bandwidth2=values["int2_pole_mhz"] * 1e6,
        dac_steps=tuple(step * 1e-6 for step in steps), thresholds=tuple(t * 1e-3 for t in thresholds),
        offsets=offsets, **delay_table(figures), preamp_tau=values["preamp_tau_ns"] * 1e-9,
        noise=values["noise_nv"] * 1e-9, swing=2 * (vdd / 2 - RAIL_MARGIN)).check()


def full_scale(loop):
    """Differential input that all-ones balances, from the DAC's unit currents, R_in and the source."""
    return -(loop.r_in + SOURCE_OHM) * sum(loop.dac_steps)
