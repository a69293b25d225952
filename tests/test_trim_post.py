import sys
from pathlib import Path

import pytest

from post_scripts import figures
from post_scripts import run as run_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import trim_post  # noqa: E402

# Servo traces made for these residuals (mV) and codes of comparators 1 to 7
KNOWN = [1.3, -2.2, 0.4, -0.7, 3.1, -6.3, 2.4]
CODES = [1, 13, 9, 3, 5, 15, 3]


def test_known_residuals_signs_and_codes():
    found = figures(run_post("trim_post.py", CASES / "trim_known.txt").stdout)
    for comparator, (residual, code) in enumerate(zip(KNOWN, CODES), start=1):
        assert found[f"residual{comparator}_mv"] == pytest.approx(residual, abs=0.5)
        assert found[f"code{comparator}"] == code
    assert found["worst_mv"] == pytest.approx(6.3, abs=0.5)
    assert found["unbracketed"] == 0


def test_worst_in_both_orders():
    first = figures(run_post("trim_post.py", CASES / "trim_worst_first.txt").stdout)
    last = figures(run_post("trim_post.py", CASES / "trim_worst_last.txt").stdout)
    assert first["residual1_mv"] > 0 > last["residual7_mv"]
    assert first["worst_mv"] == pytest.approx(5.2, abs=0.5)
    assert last["worst_mv"] == pytest.approx(5.2, abs=0.5)
    assert first["worst_mv"] == pytest.approx(abs(first["residual1_mv"]))
    assert last["worst_mv"] == pytest.approx(abs(last["residual7_mv"]))


def test_trip_outside_the_servo_range_reads_at_least_the_range():
    found = figures(run_post("trim_post.py", CASES / "trim_unbracketed.txt").stdout)
    assert found["unbracketed"] == 1
    assert found["residual7_mv"] == pytest.approx(15.0, abs=0.1)
    assert found["worst_mv"] > 8


def test_residual_uses_the_closest_inputs_either_side():
    inputs = trim_post.np.array([0.0, 8.0, 4.0, 2.0, 3.0]) * 1e-3
    decisions = trim_post.np.array([0, 1, 1, 0, 1])
    value, bracketed = trim_post.residual(inputs, decisions, trim_post.np.zeros(5))
    assert bracketed
    assert value == pytest.approx(2.5e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    assert run_post("trim_post.py", tmp_path / "absent.txt").returncode != 0
    assert run_post("trim_post.py", CASES / "trim_garbled.txt").returncode != 0
    assert run_post("trim_post.py", CASES / "trim_missing_comparator.txt").returncode != 0
    assert run_post("trim_post.py", CASES / "trim_code_changed.txt").returncode != 0


def test_servo_cut_short_fails():
    assert run_post("trim_post.py", CASES / "trim_truncated.txt").returncode != 0
