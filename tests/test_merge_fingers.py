import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def near(value):
    # pytest.approx alone allows 1e-12 absolute, which hides any error in areas of square metres
    return pytest.approx(value, rel=1e-6, abs=0)


def merged(case):
    return merge_fingers.merge((CASES / case).read_text().splitlines(True))


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            params = dict(word.split("=") for word in words[6:])
            key = tuple(words[1:4]) + (params["l"],)
            found.setdefault(key, []).append({name: (merge_fingers.number(value) if name != "l" else value)
                                              for name, value in params.items()})
    return found


def test_parallel_fingers_join_as_copies_of_one_finger():
    pair, = devices(merged("merge_two_fingers.spice"))[("a", "g", "s", "0.13u")]
    # ng stays 1 because the kit divides the outer fringe capacitance by ng
    assert pair["ng"] == 1
    assert pair["m"] == 2
    assert pair["w"] == near(1e-6)
    # the flipped finger has its drain on s, so its as counts as drain area here
    assert pair["ad"] == near((0.34e-12 + 0.3e-12) / 2)
    assert pair["as"] == near((0.19e-12 + 0.2e-12) / 2)
    assert pair["pd"] == near((2.68e-6 + 2.6e-6) / 2)
    assert pair["ps"] == near((1.38e-6 + 1.4e-6) / 2)


def test_other_length_or_net_stays_apart():
    lines = merged("merge_two_fingers.spice")
    found = devices(lines)
    assert found[("b", "g", "s", "0.13u")][0]["m"] == 1
    assert found[("a", "g", "s", "0.35u")][0]["m"] == 1
    assert sum(1 for line in lines if "sg13_lv_nmos" in line) == 3
    assert any(line.startswith("C0 a b") for line in lines)
    assert lines[-1].startswith(".ends")


def test_other_width_and_kit_junctions_stay_apart():
    lines = merged("merge_kept_apart.spice")
    widths = sorted(device["w"] for device in devices(lines)[("a", "g", "s", "0.13u")])
    assert widths == near([1e-6, 2e-6])
    dummies = [line for line in lines if line.startswith(("X2 ", "X3 "))]
    assert dummies == [line for line in (CASES / "merge_kept_apart.spice").read_text().splitlines(True)
                       if line.startswith(("X2 ", "X3 "))]


@pytest.mark.parametrize("case", ["merge_garbled.spice", "merge_missing_node.spice"])
def test_garbled_device_fails(case):
    with pytest.raises(ValueError):
        merged(case)


def test_missing_ends_fails():
    lines = (CASES / "merge_two_fingers.spice").read_text().splitlines(True)[:-1]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)
