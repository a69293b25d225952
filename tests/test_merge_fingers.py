import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            params = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:4]) + (params["l"],)] = {key: (merge_fingers.number(value) if key != "l" else value)
                                        for key, value in params.items()}
    return found


def test_parallel_fingers_join_with_areas_summed_in_order():
    merged = devices(merge_fingers.merge((CASES / "merge_two_fingers.spice").read_text().splitlines(True)))
    pair = merged[("a", "g", "s", "0.13u")]
    assert pair["ng"] == 2
    assert pair["w"] == pytest.approx(2e-6)
    # the flipped finger has its drain on s, so its as counts as drain area here
    assert pair["ad"] == pytest.approx(0.34e-12 + 0.3e-12)
    assert pair["as"] == pytest.approx(0.19e-12 + 0.2e-12)
    assert pair["pd"] == pytest.approx(2.68e-6 + 2.6e-6)


def test_other_length_or_net_stays_apart():
    lines = merge_fingers.merge((CASES / "merge_two_fingers.spice").read_text().splitlines(True))
    merged = devices(lines)
    assert merged[("b", "g", "s", "0.13u")]["ng"] == 1
    assert merged[("a", "g", "s", "0.35u")]["ng"] == 1
    assert sum(1 for line in lines if "sg13_lv_nmos" in line) == 3
    assert any(line.startswith("C0 a b") for line in lines)
    assert lines[-1].startswith(".ends")


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge((CASES / "merge_garbled.spice").read_text().splitlines(True))


def test_missing_ends_fails():
    lines = (CASES / "merge_two_fingers.spice").read_text().splitlines(True)[:-1]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)
