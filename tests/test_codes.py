import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import codes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_level_ends_and_sign():
    assert codes.level(7) == pytest.approx(0.5)
    assert codes.level(0) == pytest.approx(-0.5)
    assert codes.level(4) == pytest.approx(0.5 / 7)


def test_dc_error_known_answer():
    # five ones is +0.2143 V against 0.25 V in: 7.14 % of 0.5 V
    assert codes.dc_error_pct([5] * 128, 0.25) == pytest.approx(100 * (0.25 - 1.5 / 7) / 0.5)
    # a negative input read with the same codes is far off, so a sign slip shows
    assert codes.dc_error_pct([5] * 128, -0.25) == pytest.approx(100 * (0.25 + 1.5 / 7) / 0.5)


def test_dc_error_of_a_mean():
    pattern = [3, 4] * 64
    assert codes.dc_error_pct(pattern, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert codes.dc_error_pct([4, 4, 4, 3], 0.0) == pytest.approx(100 * (0.5 / 7 * 0.5) / 0.5)


def test_code_out_of_range_and_empty_fail():
    with pytest.raises(codes.CodeError):
        codes.dc_error_pct([8], 0.0)
    with pytest.raises(codes.CodeError):
        codes.dc_error_pct([], 0.0)


def test_ones_threshold_is_half_the_supply():
    bits = numpy.array([[1.2, 0.0, 0.7, 0.5], [0.0, 0.0, 0.0, 0.61]])
    assert list(codes.ones(bits, 1.2)) == [2, 1]


def test_sampling_takes_the_last_edges():
    instants = codes.sampling_instants(1.0, 2.0, 3, 20.0)
    # edges at 1, 3, ..., 17 fit a sample 1.5 later before 20; the last three are 13, 15, 17
    assert list(instants) == pytest.approx([14.5, 16.5, 18.5])
    with pytest.raises(codes.CodeError):
        codes.sampling_instants(1.0, 2.0, 20, 20.0)


def test_sample_reads_after_the_edge():
    time = numpy.array([0.0, 1.0, 1.1, 3.0])
    values = numpy.array([[0.0], [0.0], [1.2], [1.2]])
    assert codes.sample(time, values, [0.5, 2.0])[:, 0] == pytest.approx([0.0, 1.2])
    with pytest.raises(codes.CodeError):
        codes.sample(time, values, [3.5])


def test_read_waveforms(tmp_path):
    good = CASES / "codes_two_vectors.txt"
    time, values = codes.read_waveforms(good, 2)
    assert list(time) == pytest.approx([0.0, 1e-10, 2e-10])
    assert values[:, 1] == pytest.approx([0.0, 0.0, 1.2])
    with pytest.raises(codes.CodeError):
        codes.read_waveforms(good, 3)
    with pytest.raises(codes.CodeError):
        codes.read_waveforms(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n1 2 1 y\n")
    with pytest.raises(codes.CodeError):
        codes.read_waveforms(garbled, 2)


def test_peak_known_answer_and_window():
    time = numpy.linspace(0.0, 10.0, 1001)
    difference = numpy.where(time < 5.0, 0.9, 0.1125) * numpy.sin(2 * numpy.pi * time)
    # 0.9 V before t = 5 is four times the 0.225 V full scale; after it, half of it
    assert codes.peak_fsq(time, difference, 0.0, 10.0) == pytest.approx(4.0, rel=1e-3)
    assert codes.peak_fsq(time, difference, 5.0, 10.0) == pytest.approx(0.5, rel=1e-3)
    # a negative excursion counts as much as a positive one
    assert codes.peak_fsq(time, -difference, 5.0, 10.0) == pytest.approx(0.5, rel=1e-3)


def test_peak_window_outside_the_record_fails():
    time = numpy.linspace(0.0, 1.0, 11)
    with pytest.raises(codes.CodeError):
        codes.peak_fsq(time, time, 0.5, 2.0)
    with pytest.raises(codes.CodeError):
        codes.peak_fsq(time, time, 0.8, 0.2)


def test_trim_codes_read_the_most_significant_bit_first():
    vdd = 1.2
    bits = numpy.zeros(28)
    bits[0:4] = [vdd, 0, 0, 0]      # comparator 1: code 8
    bits[4:8] = [0, 0, 0, vdd]      # comparator 2: code 1
    bits[24:28] = [vdd, vdd, 0, vdd]  # comparator 7: code 13
    assert codes.trim_codes(bits, vdd) == [8, 1, 0, 0, 0, 0, 13]
    assert codes.trim_codes(bits[::-1], vdd) == [11, 0, 0, 0, 0, 8, 1]


def test_trim_codes_refuse_a_bit_between_the_rails_or_a_short_row():
    vdd = 1.2
    bits = numpy.zeros(28)
    bits[5] = 0.6
    with pytest.raises(codes.CodeError):
        codes.trim_codes(bits, vdd)
    with pytest.raises(codes.CodeError):
        codes.trim_codes(numpy.zeros(27), vdd)


def test_start_state_resolved_and_in_hold():
    vdd = 1.2
    bits = numpy.array([vdd, vdd, vdd, 0, 0, 0, 0])
    codes.check_start(bits, vdd - bits, [vdd, vdd], vdd)
    # one latch metastable, as the first cut started at ss_cold (d = db = 0.547 V)
    stuck = bits.copy()
    stuck[4] = 0.547
    inverted = vdd - bits
    inverted[4] = 0.547
    with pytest.raises(codes.CodeError):
        codes.check_start(stuck, inverted, [vdd, vdd], vdd)
    # hold low at the operating point
    with pytest.raises(codes.CodeError):
        codes.check_start(bits, vdd - bits, [0.0, vdd], vdd)
    with pytest.raises(codes.CodeError):
        codes.check_start(bits[:6], vdd - bits[:6], [vdd, vdd], vdd)


def test_agreement_in_percent_of_full_scale_both_orders():
    # one ones-count apart is 2/7 of 0.5 V, 28.57 % of FS
    assert codes.agreement_pct(5.25, 4.25) == pytest.approx(28.571, abs=0.01)
    assert codes.agreement_pct(4.25, 5.25) == pytest.approx(28.571, abs=0.01)
    assert codes.agreement_pct(5.25, 5.285) == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("means", [(7.5, 5.0), (5.0, -0.1), (float("nan"), 5.0)])
def test_agreement_of_impossible_means_fails(means):
    with pytest.raises(codes.CodeError):
        codes.agreement_pct(*means)
