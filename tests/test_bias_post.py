import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_post  # noqa: E402
import loop_post  # noqa: E402

FREQUENCY = numpy.logspace(3, 10, 281)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def write(folder, output, reference):
    rows = numpy.column_stack([FREQUENCY, output.real, output.imag, reference.real, reference.imag])
    numpy.savetxt(folder / "bias_loop.txt", rows, header="frequency vout vout vin vin", comments="")



def test_recovers_the_open_loop(tmp_path):
    loop = two_pole(1000, 1e3, 20e6)
    write(tmp_path, loop / (1 + loop), numpy.ones_like(loop))
    figures = bias_post.analyse(tmp_path)
    # unity gain near 1e6 Hz; a second pole at 20x gives about 87 degrees
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(1 / 20)), abs=0.5)


def test_a_closer_second_pole_lowers_the_margin(tmp_path):
    loop = two_pole(1000, 1e3, 1e6)
    write(tmp_path, 2 * loop / (1 + loop), 2 * numpy.ones_like(loop))
    figures = bias_post.analyse(tmp_path)
    assert 45 < figures["pm_deg"] < 60


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(loop_post.LoopError):
        bias_post.analyse(tmp_path)
    (tmp_path / "bias_loop.txt").write_text("frequency a a b b\n1 2 3\n")
    with pytest.raises(loop_post.LoopError):
        bias_post.analyse(tmp_path)
