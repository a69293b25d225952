import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import loop  # noqa: E402


def test_scan_figures_at_typical():
    # the coefficient scan on the model's loop gives the figures that set k1 = 0.65, k2 = 1.4
    sqnr, peak = loop.tone_figures(loop.CORNERS["tt"], 0.65, 1.4, -3, clocks=2 ** 13)
    assert sqnr == pytest.approx(62.4, abs=1.0)
    assert 0.8 < peak < 1.5


def test_dc_peak_from_random_starts_and_forced_cycles():
    assert 0.5 < loop.dc_peak(loop.CORNERS["tt"], 0.65, 1.4) < 1.5


def test_worst_in_both_orders():
    assert loop.worst([1.2, 1.5]) == loop.worst([1.5, 1.2]) == 1.5


@pytest.mark.parametrize("corner", [(0.0, 0.1, 900, 900), (1.0, 1.2, 900, 900), (1.0, 0.1, 0, 900)])
def test_garbled_corner_fails(corner):
    with pytest.raises(loop.LoopError):
        loop.corner_loop(corner, 0.65, 1.4)


def test_no_values_fail():
    with pytest.raises(loop.LoopError):
        loop.worst([])
