import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle_post  # noqa: E402

TIME = numpy.linspace(0, 20e-6, 2001)


def exponential(tau, final=0.5):
    return final * (1 - numpy.exp(-TIME / tau))


def test_known_time_constant():
    # 1 % of the final value is reached after tau * ln(100)
    found = settle_post.settling_time(TIME, exponential(1e-6))
    assert found == pytest.approx(1e-6 * numpy.log(100), abs=2e-8)


def test_overshoot_from_above_counts():
    ringing = 0.5 + 0.1 * numpy.exp(-TIME / 2e-6)
    assert settle_post.settling_time(TIME, ringing) == pytest.approx(2e-6 * numpy.log(20), abs=2e-8)


def test_worst_of_two_in_both_orders():
    slow, fast = exponential(2e-6), exponential(0.5e-6)
    for pair in ((slow, fast), (fast, slow)):
        worst = max(settle_post.settling_time(TIME, column) for column in pair)
        assert worst == pytest.approx(2e-6 * numpy.log(100), abs=2e-8)


def test_unsettled_record_fails():
    with pytest.raises(settle_post.SettleError):
        settle_post.settling_time(TIME, exponential(10e-6))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(settle_post.SettleError):
        settle_post.read(tmp_path / "absent.txt", 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2 0 nan\n" * 20)
    with pytest.raises(settle_post.SettleError):
        settle_post.read(bad, 3)
