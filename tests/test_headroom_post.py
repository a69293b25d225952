import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import headroom_post  # noqa: E402
from post_scripts import figures  # noqa: E402
from post_scripts import run as run_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_margins():
    result = headroom_post.margins(headroom_post.read(CASES / "headroom_known.txt"))
    assert result["xcmp7_xtb"] == pytest.approx(0.031)
    assert result["xint1_xmt"] == pytest.approx(0.050)
    assert result["xbias_xmo3"] == pytest.approx(0.051)


def test_prints_the_smallest_margin_in_millivolts():
    done = run_post("headroom_post.py", CASES / "headroom_known.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["margin_mv"] == pytest.approx(31.0, abs=0.05)
    assert "tightest: xcmp7_xtb" in done.stdout


def test_smallest_wherever_it_is_listed():
    # the tight device listed first here, last in the known case
    done = run_post("headroom_post.py", CASES / "headroom_tight_first.txt")
    assert figures(done.stdout)["margin_mv"] == pytest.approx(9.0, abs=0.05)
    assert "tightest: xcmp7_xtb" in done.stdout


def test_a_device_in_triode_reads_negative():
    done = run_post("headroom_post.py", CASES / "headroom_triode.txt")
    assert figures(done.stdout)["margin_mv"] == pytest.approx(-31.0, abs=0.05)
    assert "tightest: xcmp7_xta" in done.stdout


@pytest.mark.parametrize("case", ["headroom_unpaired.txt", "headroom_garbled.txt", "headroom_absent.txt"])
def test_unpaired_garbled_or_missing_input_fails(case):
    done = run_post("headroom_post.py", CASES / case)
    assert done.returncode != 0
    assert "margin_mv" not in done.stdout


def test_a_device_given_twice_fails(tmp_path):
    doubled = tmp_path / "headroom.txt"
    doubled.write_text((CASES / "headroom_known.txt").read_text() + "xint1_xmt_vds = 0.2\n")
    with pytest.raises(headroom_post.HeadroomError):
        headroom_post.read(doubled)
