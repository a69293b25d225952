import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures, loop  # noqa: E402

CLOCKS = 2 ** 14
OVERLOAD_RUN = 24  # the run length of dhalo_logic's overload detector
TT = dict(rc=1.0, delay=0.1275, bandwidth1=930e6, bandwidth2=1022e6)
SS_COLD = dict(rc=1.21, delay=0.188, bandwidth1=996e6, bandwidth2=948e6)


def design(**corner):
    return loop.with_changes(loop.ideal(**corner), swing=0.9)


def mean_sndr(model, amplitude_dbfs=-3):
    return numpy.mean([loop.tone_sndr(model, amplitude_dbfs, frequency, CLOCKS)[0]
                       for frequency in (1.7e6, 1.9e6, 2.1e6, 2.3e6)])


def longest_extreme_run(codes):
    best = current = 0
    last = -1
    for code in codes:
        extreme = code in (0, loop.LEVELS)
        current = current + 1 if extreme and code == last else int(extreme)
        last = code
        best = max(best, current)
    return best


# IDEAL LOOP

def test_sndr_of_a_tone_in_known_white_noise():
    # 0.5 amplitude over 1 mV rms: 504 of 8192 bins in band give 63.08 dB
    generator = numpy.random.default_rng(3)
    time = numpy.arange(CLOCKS)
    levels = 0.5 * numpy.sin(2 * numpy.pi * 101 / CLOCKS * time + 0.3) + generator.normal(0, 1e-3, CLOCKS)
    assert loop.sndr_db(levels, 101) == pytest.approx(63.08, abs=0.5)


def test_ideal_loop_meets_the_textbook_sqnr():
    # NTF (1 - 1/z)^2 (k1 = 1, k2 = 1.5, no delay): step 2/7 of FS, OSR 16, -3 dBFS
    step = 2 / loop.LEVELS
    osr = loop.CLOCK / (2 * loop.BAND)
    noise = step ** 2 / 12 * math.pi ** 4 / (5 * osr ** 5)
    textbook = 10 * math.log10(10 ** (-3 / 10) / 2 / noise)
    assert textbook == pytest.approx(63.0, abs=0.1)
    ideal = loop.ideal(k1=1.0, k2=1.5, resonator=0)
    assert loop.tone_sndr(ideal, -3, 1.7e6, CLOCKS)[0] == pytest.approx(textbook, abs=1.0)


def test_mean_code_follows_a_dc_input_with_the_resonator():
    assert loop.mean_ones(design(**TT), 0.25) == pytest.approx(5.25, abs=0.01)
    assert loop.mean_ones(design(**TT), -0.25) == pytest.approx(1.75, abs=0.01)


def test_reversed_dac_runs_away():
    model = design(**TT)
    reversed_dac = loop.with_changes(model, dac_steps=tuple(-step for step in model.dac_steps))
    _, peaks, _ = loop.run(reversed_dac, numpy.full(400 * loop.STEPS, 0.125))
    assert peaks.max() > 3.5 * 0.225


# NON-IDEAL TERMS

def test_slow_ota1_lowers_sndr():
    # the coefficients before the OTA lags were in the search (k1 = 0.95, k2 = 1.7), at RC 0.81
    ff = dict(rc=0.81, delay=0.093, bandwidth2=1298e6, k1=0.95, k2=1.7)
    fast = mean_sndr(loop.with_changes(loop.ideal(bandwidth1=1000e6, **ff), swing=0.9))
    slow = mean_sndr(loop.with_changes(loop.ideal(bandwidth1=350e6, **ff), swing=0.9))
    assert fast - slow > 5

    # the present coefficients hold the SNDR with OTA1 at 350 MHz
    present = {**ff, "k1": 0.65, "k2": 1.4}
    fast = mean_sndr(loop.with_changes(loop.ideal(bandwidth1=1000e6, **present), swing=0.9))
    slow = mean_sndr(loop.with_changes(loop.ideal(bandwidth1=350e6, **present), swing=0.9))
    slower = mean_sndr(loop.with_changes(loop.ideal(bandwidth1=100e6, **present), swing=0.9))
    assert abs(fast - slow) < 1
    assert fast - slower > 10


def test_dac_two_percent_low_moves_the_mean_by_two_percent():
    model = design(**TT)
    low = loop.with_changes(model, dac_steps=tuple(0.98 * step for step in model.dac_steps))
    ratio = (loop.mean_ones(low, 0.25) - 3.5) / (loop.mean_ones(model, 0.25) - 3.5)
    assert ratio == pytest.approx(1 / 0.98, abs=0.004)
    assert figures.full_scale(low) == pytest.approx(0.98 * figures.full_scale(model), rel=1e-9)


def test_offset_of_one_comparator_moves_codes_its_way():
    model = design(**TT)
    shifted = loop.with_changes(model, offsets=(0.0,) * 6 + (0.05,))
    sevens = [numpy.mean(loop.run(m, numpy.full(3000 * loop.STEPS, 0.4))[0][500:] == 7) for m in (model, shifted)]
    assert sevens[1] < sevens[0]


def test_noise_lowers_sndr_by_its_in_band_power():
    quiet = design(**TT)
    noisy = loop.with_changes(quiet, noise=2e-6)
    # 2 uV per root Hz over 8 MHz is 5.66 mV rms against a 0.354 V tone: 32.9 dB
    assert loop.tone_sndr(noisy, -3, 2e6, CLOCKS)[0] == pytest.approx(32.9, abs=1.5)


# DECISION DELAY

OVERDRIVES = (0.3e-3, 1e-3, 10e-3, 43e-3)


def table(overdrives, up, down):
    return [numpy.log(overdrives), numpy.array(up), numpy.array(down)]


def up_law(overdrive):
    # 40 ps per e-fold up to 10 mV, flat above
    return 0.9e-9 - 40e-12 * math.log(min(abs(overdrive), 10e-3) / 0.3e-3)


def down_law(overdrive):
    # 10 ps per e-fold up to the largest point, 43 mV
    return 0.5e-9 - 10e-12 * math.log(min(abs(overdrive), 43e-3) / 0.3e-3)


def test_delay_between_beside_and_below_the_points_follows_the_table():
    laws = table(OVERDRIVES, [up_law(od) for od in OVERDRIVES], [down_law(od) for od in OVERDRIVES])
    for overdrive in (20e-3, 3e-3, 0.5e-3, 0.1e-3, 2e-6, -3e-3, 0.2):
        assert loop.switch_delay(overdrive, True, *laws) == pytest.approx(up_law(overdrive), abs=1e-15), overdrive
        assert loop.switch_delay(overdrive, False, *laws) == pytest.approx(down_law(overdrive), abs=1e-15), overdrive

    # no longer below 1 uV
    assert loop.switch_delay(0.0, True, *laws) == pytest.approx(up_law(1e-6), abs=1e-15)
    assert loop.switch_delay(1e-9, False, *laws) == pytest.approx(down_law(1e-6), abs=1e-15)


def bare_integrator():
    """A loop whose quantizer input is integrator 1 itself: no resonator, R_z = R2 and a C2 too large to
    integrate."""
    model = loop.ideal(resonator=0)
    return loop.with_changes(model, r_z=model.r2, c2=1.0)


def peak_after_toggle(model, codes):
    """Peak of integrator 1 in the clock where the forced code changes, above its level at that edge."""
    _, peaks, _ = loop.run(model, numpy.zeros(3 * loop.STEPS), forced=codes)
    return peaks[1] - peaks[0]


@pytest.mark.parametrize("codes, rising", [((0, 7, 7), True), ((7, 0, 0), False)])
def test_toggling_cells_carry_the_old_charge_for_the_delay_of_their_direction(codes, rising):
    # seven cells at 3.5 units hold integrator 1's slope until they switch, so the peak grows by that slope
    # times the delay
    base = bare_integrator()
    unit = -base.dac_steps[0]
    slope = 7 * unit / base.c1
    steps = 1 / (loop.CLOCK * loop.STEPS)
    short = loop.with_changes(base, delays_up=(4 * steps,) * 2, delays_down=(2 * steps,) * 2)
    long = loop.with_changes(base, delays_up=(10 * steps,) * 2, delays_down=(5 * steps,) * 2)
    wanted = slope * (6 * steps if rising else 3 * steps)
    assert peak_after_toggle(long, codes) - peak_after_toggle(short, codes) == pytest.approx(wanted, rel=0.01)


def test_cells_that_keep_their_decision_ignore_the_delay():
    base = bare_integrator()
    steps = 1 / (loop.CLOCK * loop.STEPS)
    peaks = [loop.run(loop.with_changes(base, **loop.flat_delays(delay)), numpy.zeros(3 * loop.STEPS),
                      forced=(0, 0, 0))[1] for delay in (0.0, 10 * steps)]
    assert numpy.array_equal(peaks[0], peaks[1])


def test_slow_small_overdrive_decisions_lower_sndr():
    flat = loop.with_changes(design(**TT), **loop.flat_delays(0.7e-9))
    found = [mean_sndr(flat)]
    for slope in (40e-12, 80e-12):
        delays = tuple(0.7e-9 + slope * math.log(43e-3 / od) for od in OVERDRIVES)
        found.append(mean_sndr(loop.with_changes(flat, delay_overdrives=OVERDRIVES, delays_up=delays,
                                                 delays_down=delays)))
    assert found[0] - found[1] > 2
    assert found[1] - found[2] > 2


# OVERLOAD

@pytest.mark.parametrize("corner", [TT, SS_COLD])
def test_burst_then_recovery_within_twenty_clocks(corner):
    model = design(**corner)
    burst, clocks = 300, 1200
    cycles = loop.coherent_cycles(2e6, CLOCKS)
    vin = loop.tone(-6, cycles, CLOCKS)[:clocks * loop.STEPS]
    vin[:burst * loop.STEPS] = 1.2 * loop.FULL_SCALE
    codes, peaks, held = loop.run(model, vin, run_length=OVERLOAD_RUN)
    assert held[:burst].sum() > 0
    assert peaks[burst + 20:].max() < 1.5 * 0.225
    assert held[burst + 20:].sum() == 0


@pytest.mark.parametrize("corner", [TT, SS_COLD])
def test_minus_one_dbfs_never_trips_the_detector(corner):
    model = design(**corner)
    for frequency in (0.5e6, 2e6, 7.5e6):
        for phase in (0.3, 1.3, 2.3):
            cycles = loop.coherent_cycles(frequency, 2 ** 13)
            codes, _, held = loop.run(model, loop.tone(-1, cycles, 2 ** 13, phase=phase), run_length=OVERLOAD_RUN)
            assert held.sum() == 0
            assert longest_extreme_run(codes) < OVERLOAD_RUN


def test_logic_takes_the_run_length_of_these_tests():
    text = (ROOT / "rtl" / "dhalo_logic.sv").read_text()
    found = re.findall(r"parameter int RUN_LENGTH = (\d+)", text)
    assert found == [str(OVERLOAD_RUN)]


def test_detector_fires_after_exactly_its_run_and_holds_two_clocks():
    model = design(**TT)
    codes, _, held = loop.run(model, numpy.full(60 * loop.STEPS, 1.5 * loop.FULL_SCALE), run_length=10)
    first = int(numpy.argmax(codes == loop.LEVELS))
    assert numpy.all(codes[first:first + 10] == loop.LEVELS)
    assert held[first + 10] == held[first + 11] == 1
    assert held[:first + 10].sum() == 0
    assert held[first + 12] == 0


# GARBLED INPUTS

def test_tone_outside_the_band_fails():
    with pytest.raises(loop.LoopError):
        loop.sndr_db(numpy.zeros(CLOCKS), 600)


@pytest.mark.parametrize("change", [dict(c1=0.0), dict(r_g=-1.0), dict(noise=float("nan")), dict(offsets=(0.0,) * 6),
                                    dict(thresholds=(0.0,) * 7), dict(bandwidth2=0.0),
                                    dict(delay_overdrives=(1e-3,), delays_up=(1e-9,), delays_down=(1e-9,)),
                                    dict(delays_up=(1e-9,) * 3), dict(delay_overdrives=(0.1, 1e-3)),
                                    dict(delays_down=(1e-9, -1e-9)), dict(delays_up=(1e-9, float("inf")))])
def test_garbled_loop_fails(change):
    with pytest.raises(loop.LoopError):
        loop.with_changes(design(**TT), **change)


def test_input_of_part_of_a_clock_fails():
    with pytest.raises(loop.LoopError):
        loop.run(design(**TT), numpy.zeros(loop.STEPS + 3))


# DC MEAN OF THE AGREEMENT RUN

def test_dc_mean_ignores_the_delay_and_preamplifier_spread():
    # delay tables (ns at 0.3, 1, 10 and 43 mV) and pole from ff_cold to ss_cold, nominal samples, move the
    # 2^14-code mean by under 0.1 % of FS (0.0035 ones)
    corners = (([0.310, 0.295, 0.284, 0.283], [0.315, 0.298, 0.286, 0.286], 0.167e-9),
               ([0.473, 0.448, 0.430, 0.428], [0.482, 0.454, 0.433, 0.432], 0.190e-9),
               ([0.841, 0.790, 0.702, 0.695], [0.853, 0.797, 0.709, 0.700], 0.215e-9))
    base = design(**TT)
    means = [loop.mean_ones(loop.with_changes(base, delay_overdrives=OVERDRIVES, delays_up=tuple(1e-9 * d for d in up),
                                              delays_down=tuple(1e-9 * d for d in down), preamp_tau=tau), 0.25)
             for up, down, tau in corners]
    typical = loop.with_changes(base, **loop.flat_delays(0.43e-9), preamp_tau=0.19e-9)
    means.append(loop.mean_ones(typical, 0.25))
    assert max(means) - min(means) < 0.0035
