import sys
from pathlib import Path

import pytest

from post_scripts import figures
from post_scripts import run as run_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import offset_post  # noqa: E402


def test_known_trip_points_and_signs():
    # Servo traces made for trip points of +12.3 mV before trim and -1.7 mV after
    found = offset_post.offsets(offset_post.load(CASES / "offset_untrimmed_larger.txt"))
    assert found["untrimmed"] == pytest.approx(12.3e-3, abs=0.2e-3)
    assert found["trimmed"] == pytest.approx(-1.7e-3, abs=0.2e-3)


def test_phases_kept_apart_in_both_orders():
    first = figures(run_post("offset_post.py", CASES / "offset_untrimmed_larger.txt").stdout)
    second = figures(run_post("offset_post.py", CASES / "offset_trimmed_larger.txt").stdout)
    assert first["untrimmed_mv"] == pytest.approx(12.3, abs=0.2)
    assert first["trimmed_mv"] == pytest.approx(1.7, abs=0.2)
    assert second["untrimmed_mv"] == pytest.approx(2.1, abs=0.2)
    assert second["trimmed_mv"] == pytest.approx(5.4, abs=0.2)
    assert second["untrimmed_signed_mv"] < 0 < second["trimmed_signed_mv"]


def test_servo_out_of_range_fails():
    assert run_post("offset_post.py", CASES / "offset_never_crossed.txt").returncode != 0


def test_missing_and_garbled_files_fail(tmp_path):
    assert run_post("offset_post.py", tmp_path / "absent.txt").returncode != 0
    assert run_post("offset_post.py", CASES / "offset_garbled.txt").returncode != 0


def test_servo_cut_short_fails():
    assert run_post("offset_post.py", CASES / "offset_truncated.txt").returncode != 0
