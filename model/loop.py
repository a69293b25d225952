import math
from dataclasses import dataclass, fields, replace

import numba
import numpy
from scipy.linalg import expm

CLOCK = 256e6
BAND = 8e6
LEVELS = 7
FULL_SCALE = 0.5  # V, differential input that all-ones balances
SOURCE_OHM = 50  # per side, the driver's output resistance
STEPS = 32  # time steps a clock
SMALLEST_OVERDRIVE = 1e-6  # V, where the delay stops growing
FLAT_OVERDRIVES = (1e-3, 0.1)  # V, the two points of a delay that no overdrive moves


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    """The modulator's loop in SI units, differential voltages and half-differential currents."""

    r_in: float  # ohm, per side, without the source
    c1: float  # F
    r_g: float  # ohm, resonator from the quantizer input back to integrator 1
    r2: float  # ohm
    c2: float  # F
    r_z: float  # ohm
    gain1: float  # OTA1 DC loop gain, V/V
    gain2: float  # OTA2 DC loop gain, V/V
    bandwidth1: float  # Hz, integrator 1 closed, taken as OTA1's loop UGF
    bandwidth2: float  # Hz, integrator 2 closed, with Rz
    dac_steps: tuple  # A, seven cells, (i_p - i_n) / 2 change for d low to high; negative opposes the input
    thresholds: tuple  # V, seven ladder thresholds, lowest first
    offsets: tuple  # V, seven residual comparator offsets after trim
    delay_overdrives: tuple  # V, rising, where the decision plus DAC delay was measured
    delays_up: tuple  # s, at each overdrive, decision rising
    delays_down: tuple  # s, at each overdrive, decision falling
    preamp_tau: float  # s
    noise: float  # V per root Hz, input-referred
    swing: float  # V, differential output limit of each integrator

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise LoopError(f"{field.name} is not a finite number: {value}")
        for name in ("dac_steps", "thresholds", "offsets"):
            if len(getattr(self, name)) != LEVELS:
                raise LoopError(f"{name} holds {len(getattr(self, name))} values, not {LEVELS}")
        for name in ("r_in", "c1", "r_g", "r2", "c2", "gain1", "gain2", "bandwidth1", "bandwidth2", "swing"):
            if getattr(self, name) <= 0:
                raise LoopError(f"{name} is not positive: {getattr(self, name)}")
        for name in ("r_z", "preamp_tau", "noise"):
            if getattr(self, name) < 0:
                raise LoopError(f"{name} is negative: {getattr(self, name)}")
        if any(b <= a for a, b in zip(self.thresholds, self.thresholds[1:])):
            raise LoopError(f"thresholds do not rise: {self.thresholds}")

        # delay table
        points = len(self.delay_overdrives)
        if points < 2:
            raise LoopError(f"the delay table holds {points} overdrives, not two or more")
        for name in ("delays_up", "delays_down"):
            if len(getattr(self, name)) != points:
                raise LoopError(f"{name} holds {len(getattr(self, name))} values for {points} overdrives")
            if min(getattr(self, name)) < 0:
                raise LoopError(f"{name} holds a negative delay: {getattr(self, name)}")
        overdrives = self.delay_overdrives
        if overdrives[0] <= 0 or any(b <= a for a, b in zip(overdrives, overdrives[1:])):
            raise LoopError(f"delay overdrives are not positive and rising: {overdrives}")
        return self


def flat_delays(delay):
    """Delay-table fields of a pure delay (s), the same at every overdrive and in both directions."""
    return dict(delay_overdrives=FLAT_OVERDRIVES, delays_up=(delay,) * 2, delays_down=(delay,) * 2)


def ideal(rc=1.0, delay=0.0, bandwidth1=1e12, bandwidth2=1e12, k1=0.65, k2=1.4, resonator=0.02):
    """The loop of the coefficient scan: relative RC, pure delay in T, bandwidths in Hz.

    k1 and k2 are integrator 2's integral and proportional gains from the FS scale of integrator 1 to
    the FS_q scale of the quantizer, and the resonator g = (R_in / R_g)(FS_q / FS).
    """
    full_scale_q = 0.225
    c1 = 0.49e-12
    r_in = rc / (CLOCK * c1) - SOURCE_OHM
    c2 = 3.55e-12
    r2 = rc * FULL_SCALE / (full_scale_q * k1 * CLOCK * c2)
    step = 2 * full_scale_q / LEVELS
    # R_ref = 2 (1 + g) R_in lowers the DAC full scale so the mean code equals the input
    unit = FULL_SCALE / (LEVELS * (r_in + SOURCE_OHM) * (1 + resonator))
    return Loop(
        r_in=r_in, c1=c1, r_g=(r_in + SOURCE_OHM) * full_scale_q / (FULL_SCALE * resonator) if resonator else 1e30,
        r2=r2, c2=c2, r_z=k2 * r2 * full_scale_q / FULL_SCALE, gain1=1e9, gain2=1e9,
        bandwidth1=bandwidth1, bandwidth2=bandwidth2, dac_steps=(-unit,) * LEVELS,
        thresholds=tuple((k - 3) * step for k in range(LEVELS)), offsets=(0.0,) * LEVELS,
        **flat_delays(delay / CLOCK), preamp_tau=0.0, noise=0.0, swing=1e3).check()


# STATE EQUATIONS
# States: integrator 1 (v1), v1 through integrator 1's closed-loop lag, the integral part of
# integrator 2, the quantizer input through integrator 2's lag (v2), and v2 through the preamplifier
# pole. The one input is the half-differential current into integrator 1's summing nodes.

def matrices(loop):
    r_parallel = 1 / (1 / (loop.r_in + SOURCE_OHM) + 1 / loop.r_g)
    pole1 = 2 * math.pi * loop.bandwidth1
    pole2 = 2 * math.pi * loop.bandwidth2
    system = numpy.zeros((5, 5))
    drive = numpy.zeros(5)

    # integrator 1: the summing-node current, the resonator, and the leak through the virtual-ground error
    drive[0] = 2 / loop.c1
    system[0, 3] = -1 / (loop.r_g * loop.c1)
    system[0, 0] = -1 / (loop.gain1 * r_parallel * loop.c1)

    # closed-loop lag of integrator 1
    system[1, 0] = pole1
    system[1, 1] = -pole1

    # integrator 2: integral through R2 C2 with its own leak, proportional through Rz / R2, then its lag
    system[2, 1] = 1 / (loop.r2 * loop.c2)
    system[2, 2] = -1 / (loop.gain2 * loop.r2 * loop.c2)
    system[3, 1] = pole2 * loop.r_z / loop.r2
    system[3, 2] = pole2
    system[3, 3] = -pole2

    # preamplifier pole ahead of the comparators
    if loop.preamp_tau > 0:
        system[4, 3] = 1 / loop.preamp_tau
        system[4, 4] = -1 / loop.preamp_tau
    return system, drive


def transition(loop, steps=STEPS):
    """Exact update over one time step for a held summing-node current."""
    system, drive = matrices(loop)
    step = 1 / (CLOCK * steps)
    augmented = numpy.zeros((6, 6))
    augmented[:5, :5] = system * step
    augmented[:5, 5] = drive * step
    exact = expm(augmented)
    update, gain = exact[:5, :5].copy(), exact[:5, 5].copy()
    if loop.preamp_tau == 0:
        # no pole: the comparators see v2 itself
        update[4, :] = update[3, :]
        gain[4] = gain[3]
    return update, gain


# DECISION DELAY
# The delay is linear in ln(overdrive) between the measured points. Below the smallest it keeps the
# slope of the lowest segment, which regeneration sets, down to SMALLEST_OVERDRIVE, and above the
# largest it holds the last value.

@numba.njit(cache=True)
def delay_at(overdrive, log_overdrives, delays):
    log_overdrive = math.log(max(abs(overdrive), SMALLEST_OVERDRIVE))
    last = log_overdrives.shape[0] - 1
    if log_overdrive >= log_overdrives[last]:
        return delays[last]
    k = 0
    while k < last - 1 and log_overdrive > log_overdrives[k + 1]:
        k += 1
    slope = (delays[k + 1] - delays[k]) / (log_overdrives[k + 1] - log_overdrives[k])
    return delays[k] + slope * (log_overdrive - log_overdrives[k])


@numba.njit(cache=True)
def switch_delay(overdrive, rising, log_overdrives, delays_up, delays_down):
    if rising:
        return delay_at(overdrive, log_overdrives, delays_up)
    return delay_at(overdrive, log_overdrives, delays_down)


@numba.njit(cache=True)
def simulate(update, gain, steps, current, dac_steps, levels, log_overdrives, delays_up, delays_down, swing,
             run_length, hold_clocks, start, forced):
    """Codes, per-clock peak quantizer input (V) and the clocks in hold, for an input current given at
    every time step. levels are the thresholds plus offsets; a run of run_length equal extreme codes
    holds the integrators at zero for hold_clocks (run_length 0 turns the detector off). The first
    clocks can be forced to given codes, to start the loop in a chosen cycle."""
    clocks = current.shape[0] // steps
    count = levels.shape[0]
    state = start.copy()
    decisions = -numpy.ones(count)
    previous = -numpy.ones(count)
    switch_at = numpy.zeros(count)
    codes = numpy.zeros(clocks, numpy.int64)
    peaks = numpy.zeros(clocks)
    held = numpy.zeros(clocks, numpy.int64)
    run = 0
    last = -1
    hold_left = 0
    for clock in range(clocks):
        # decisions at the clock edge, each toggling cell switching after its own delay
        ones = 0
        for k in range(count):
            overdrive = state[4] - levels[k]
            previous[k] = decisions[k]
            high = overdrive > 0 if clock >= forced.shape[0] else k < forced[clock]
            decisions[k] = 1.0 if high else -1.0
            if high:
                ones += 1
            switch_at[k] = 0.0
            if decisions[k] != previous[k]:
                delay = switch_delay(overdrive, high, log_overdrives, delays_up, delays_down)
                switch_at[k] = min(max(delay * CLOCK * steps, 0.0), steps - 1e-9)
        codes[clock] = ones

        # overload detector: a run of equal extreme codes, then a hold pulse from the next clock
        if hold_left > 0:
            held[clock] = 1
            hold_left -= 1
            run = 0
            last = -1
        elif run_length > 0:
            extreme = ones == 0 or ones == count
            run = run + 1 if extreme and ones == last else (1 if extreme else 0)
            last = ones
            if run >= run_length:
                hold_left = hold_clocks
                run = 0
                last = -1

        # the DAC between edges, a cell's current moving part way through the step it switches in
        peak = abs(state[4])
        for step in range(steps):
            dac = 0.0
            for k in range(count):
                after = min(max(step + 1 - switch_at[k], 0.0), 1.0)
                dac += 0.5 * dac_steps[k] * (after * decisions[k] + (1 - after) * previous[k])
            state = update @ state + gain * (current[clock * steps + step] + dac)
            for index in (0, 2, 3):
                state[index] = min(max(state[index], -swing), swing)
            if held[clock] == 1:
                for index in range(5):
                    state[index] = 0.0
            peak = max(peak, abs(state[4]))
        peaks[clock] = peak
    return codes, peaks, held


def run(loop, vin, steps=STEPS, seed=1, run_length=0, hold_clocks=2, start=None, forced=None):
    """Codes, peak quantizer input per clock (V) and hold flags for vin (V) given at every time step."""
    loop.check()
    vin = numpy.asarray(vin, float)
    if vin.ndim != 1 or vin.size < steps or vin.size % steps:
        raise LoopError(f"the input holds {vin.size} values, not a whole number of clocks of {steps}")
    update, gain = transition(loop, steps)

    # input-referred noise as a held white sequence with the .noise density in band
    generator = numpy.random.default_rng(seed)
    noise = generator.normal(0, loop.noise * math.sqrt(steps * CLOCK / 2), vin.size) if loop.noise else 0
    current = (vin + noise) / (2 * (loop.r_in + SOURCE_OHM))

    levels = numpy.asarray(loop.thresholds) + numpy.asarray(loop.offsets)
    start = numpy.zeros(5) if start is None else numpy.asarray(start, float)
    forced = numpy.zeros(0, numpy.int64) if forced is None else numpy.asarray(forced, numpy.int64)
    return simulate(update, gain, steps, current, numpy.asarray(loop.dac_steps, float), levels,
                    numpy.log(loop.delay_overdrives), numpy.asarray(loop.delays_up, float),
                    numpy.asarray(loop.delays_down, float), loop.swing, run_length, hold_clocks, start, forced)


# SIGNALS AND FIGURES

def tone(amplitude_dbfs, cycles, clocks, steps=STEPS, phase=0.3):
    """A sine of cycles periods over clocks, in V, at every time step."""
    time = numpy.arange(clocks * steps) / steps
    return FULL_SCALE * 10 ** (amplitude_dbfs / 20) * numpy.sin(2 * numpy.pi * cycles / clocks * time + phase)


def coherent_cycles(frequency, clocks):
    """An odd number of periods near frequency, so the tone is coherent with the record."""
    return int(round(frequency / CLOCK * clocks)) | 1


def levels_of(codes):
    return (numpy.asarray(codes, float) - LEVELS / 2) * 2 / LEVELS


def sndr_db(levels, cycles):
    """In-band signal to noise and distortion with a Hann window; the tone takes cycles - 3 to cycles + 3."""
    levels = numpy.asarray(levels, float)
    clocks = levels.size
    band = int(clocks * BAND / CLOCK)
    if not 4 < cycles < band - 3:
        raise LoopError(f"tone bin {cycles} is not inside the band")
    power = numpy.abs(numpy.fft.rfft(levels * numpy.hanning(clocks))) ** 2
    signal = power[cycles - 3:cycles + 4].sum()
    noise = power[2:band + 1].sum() - signal
    if not noise > 0:
        raise LoopError("no noise in band")
    return 10 * math.log10(signal / noise)


def tone_sndr(loop, amplitude_dbfs=-3, frequency=2e6, clocks=2 ** 16, seed=1, steps=STEPS):
    cycles = coherent_cycles(frequency, clocks)
    codes, peaks, _ = run(loop, tone(amplitude_dbfs, cycles, clocks, steps), steps, seed)
    return sndr_db(levels_of(codes), cycles), peaks


def mean_ones(loop, vin, clocks=2 ** 14, settle=256, seed=1, steps=STEPS):
    """Mean number of ones over clocks codes for a DC input, after settle clocks."""
    codes, _, _ = run(loop, numpy.full((clocks + settle) * steps, float(vin)), steps, seed)
    return float(codes[settle:].mean())


def with_changes(loop, **changes):
    return replace(loop, **changes).check()
