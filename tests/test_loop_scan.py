import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import loop  # noqa: E402

IDEAL = (1.0, 0.0, 1e6, 1e6)
CLOCKS = 2 ** 14


def test_sqnr_of_a_tone_in_known_white_noise():
    # 0.5 amplitude over noise of 1 mV rms: 504 of 8192 bins in band give 63.08 dB
    generator = numpy.random.default_rng(3)
    time = numpy.arange(CLOCKS)
    levels = 0.5 * numpy.sin(2 * numpy.pi * 101 / CLOCKS * time + 0.3) + generator.normal(0, 1e-3, CLOCKS)
    assert loop.sqnr_db(levels, 101) == pytest.approx(63.08, abs=0.5)


def test_ideal_second_order_loop_meets_the_textbook_sqnr():
    # NTF (1 - 1/z)^2 for k1 = 1, k2 = 1.5 with no delay: step FS / 3.5 and OSR 16 give 63.0 dB at -3 dBFS
    cycles = int(round(1.7e6 / loop.CLOCK * CLOCKS)) | 1
    codes, _ = loop.run(IDEAL, 1.0, 1.5, loop.tone(-3, cycles, CLOCKS, 16), 16, resonator=0)
    assert loop.sqnr_db((codes - 3.5) * loop.STEP, cycles) == pytest.approx(63.0, abs=1.0)


def test_mean_code_follows_a_dc_input_with_the_resonator():
    codes, peaks = loop.run(loop.CORNERS["tt"], 0.65, 1.4, numpy.full(16 * 2000, 0.25))
    assert ((codes[500:] - 3.5) * loop.STEP).mean() == pytest.approx(0.25, abs=0.003)
    assert peaks[500:].max() < 1.0


def test_reversed_proportional_path_runs_away():
    _, peaks = loop.run(loop.CORNERS["tt"], 0.65, -1.4, numpy.full(16 * 400, 0.25))
    assert peaks.max() > 3.5


def test_worst_in_both_orders():
    assert loop.worst([1.2, 1.5]) == loop.worst([1.5, 1.2]) == 1.5


@pytest.mark.parametrize("corner", [(0.0, 0.1, 900, 900), (1.0, 1.2, 900, 900), (1.0, 0.1, 0, 900)])
def test_garbled_corner_fails(corner):
    with pytest.raises(loop.LoopError):
        loop.run(corner, 0.65, 1.4, numpy.zeros(160))


def test_tone_outside_the_band_fails():
    with pytest.raises(loop.LoopError):
        loop.sqnr_db(numpy.zeros(CLOCKS), 600)
    with pytest.raises(loop.LoopError):
        loop.worst([])
