import sys
from pathlib import Path

import pytest

from post_scripts import figures
from post_scripts import run as run_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import latency_post  # noqa: E402


def delays(name):
    return latency_post.step_delays(*latency_post.load(CASES / name))


def test_known_delays_through_glitches():
    # Each step has a switching glitch that crosses the midpoint 0.25 ns after the edge
    found = delays("latency_up_slower.txt")
    assert found["up"] == pytest.approx(0.70e-9, abs=5e-12)
    assert found["down"] == pytest.approx(0.50e-9, abs=5e-12)


def test_worse_direction_in_both_orders():
    first = run_post("latency_post.py", CASES / "latency_up_slower.txt")
    second = run_post("latency_post.py", CASES / "latency_down_slower.txt")
    assert first.returncode == 0 and second.returncode == 0
    assert figures(first.stdout)["delay_ns"] == pytest.approx(0.70, abs=0.005)
    assert figures(second.stdout)["delay_ns"] == pytest.approx(0.80, abs=0.005)


def test_current_against_the_input_fails():
    with pytest.raises(ValueError):
        delays("latency_swapped_sign.txt")
    assert run_post("latency_post.py", CASES / "latency_swapped_sign.txt").returncode != 0


def test_missing_and_garbled_files_fail(tmp_path):
    assert run_post("latency_post.py", tmp_path / "absent.txt").returncode != 0
    assert run_post("latency_post.py", CASES / "latency_garbled.txt").returncode != 0
