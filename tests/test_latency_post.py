import sys
from pathlib import Path

import numpy as np
import pytest

from post_scripts import figures
from post_scripts import run as run_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
import latency_post  # noqa: E402
from latency_cases import slow_up, trace  # noqa: E402

TOLERANCE = 0.001
PERIOD = 3.90625e-9


def printed(name):
    result = run_post("latency_post.py", CASES / name)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def expected(up, down):
    overdrives = (1, 10, 43)
    values = {f"up{od}_ns": up(od) for od in overdrives}
    values.update({f"down{od}_ns": down(od) for od in overdrives})
    values["delay_ns"] = max(up(10), down(10))
    values["skew_ps"] = 1e3 * max(abs(up(od) - down(od)) for od in overdrives)
    return values


def test_known_delays_through_glitches():
    # Every toggle has a glitch across the midpoint 150 ps after the edge
    found = printed("latency_slow_up.txt")
    want = expected(lambda od: 0.60 - 0.030 * np.log(od), lambda od: 0.58 - 0.020 * np.log(od))
    for name, value in want.items():
        assert found[name] == pytest.approx(value, abs=TOLERANCE if name.endswith("_ns") else 1.0), name
    assert found["slope_ps"] == pytest.approx(30.0, abs=0.5)


def test_worse_direction_in_both_orders():
    rise_steeper = printed("latency_slow_up.txt")
    fall_steeper = printed("latency_slow_down.txt")
    assert rise_steeper["slope_ps"] == pytest.approx(30.0, abs=0.5)
    assert fall_steeper["slope_ps"] == pytest.approx(30.0, abs=0.5)
    assert rise_steeper["delay_ns"] == pytest.approx(rise_steeper["down10_ns"], abs=1e-4)
    assert fall_steeper["delay_ns"] == pytest.approx(fall_steeper["up10_ns"], abs=1e-4)
    assert rise_steeper["up1_ns"] > rise_steeper["down1_ns"]
    assert fall_steeper["down1_ns"] > fall_steeper["up1_ns"]
    assert rise_steeper["skew_ps"] == pytest.approx(20.0, abs=1.0)
    assert fall_steeper["skew_ps"] == pytest.approx(20.0, abs=1.0)


def test_twice_the_slope_and_a_fixed_skew():
    found = printed("latency_double_slope.txt")
    assert found["slope_ps"] == pytest.approx(60.0, abs=0.5)
    assert found["skew_ps"] == pytest.approx(40.0, abs=1.0)
    assert found["down10_ns"] - found["up10_ns"] == pytest.approx(0.040, abs=TOLERANCE)


def test_direction_follows_the_step_not_the_order():
    bench_order = printed("latency_slow_up.txt")
    down_first = printed("latency_down_first.txt")
    for name, value in bench_order.items():
        assert down_first[name] == pytest.approx(value, abs=TOLERANCE), name


def test_current_against_the_input_fails():
    with pytest.raises(ValueError):
        latency_post.step_delays(*latency_post.load(CASES / "latency_swapped_sign.txt"))
    assert run_post("latency_post.py", CASES / "latency_swapped_sign.txt").returncode != 0


def test_missing_and_garbled_files_fail(tmp_path):
    assert run_post("latency_post.py", tmp_path / "absent.txt").returncode != 0
    assert run_post("latency_post.py", CASES / "latency_garbled.txt").returncode != 0


def test_steps_missing_an_overdrive_fail(tmp_path):
    data = np.loadtxt(CASES / "latency_slow_up.txt")
    short = data[data[:, 0] < 7.5 * PERIOD]
    np.savetxt(tmp_path / "short.txt", short)
    assert run_post("latency_post.py", tmp_path / "short.txt").returncode != 0


def test_sub_millivolt_steps_keep_their_tenths(tmp_path):
    data = trace([-0.3, -0.3, -0.3, 0.3, -0.3, -10, 10, -10, -10], slow_up)
    delays = latency_post.step_delays(data[:, 0], data[:, 1], data[:, 3], data[:, 5])
    assert sorted(delays, key=str) == [("down", 0.3), ("down", 10), ("up", 0.3), ("up", 10)]
    for (direction, od), value in delays.items():
        assert value == pytest.approx(slow_up(direction, od), abs=1e-12), (direction, od)

    np.savetxt(tmp_path / "small.txt", data)
    found = printed(tmp_path / "small.txt")
    assert found["up0p3_ns"] == pytest.approx(1e9 * slow_up("up", 0.3), abs=TOLERANCE)
    assert found["down10_ns"] == pytest.approx(1e9 * slow_up("down", 10), abs=TOLERANCE)
