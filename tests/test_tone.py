import math
import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tone"))

import codes  # noqa: E402
import modulator  # noqa: E402
import summary  # noqa: E402
import tone  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COUNT = 512
VDD = 1.08


def sine(amplitude, cycles, phase=0.3):
    return amplitude * numpy.sin(2 * numpy.pi * cycles * numpy.arange(COUNT) / COUNT + phase)


# SNDR

def test_sndr_against_one_distortion_tone():
    # a coherent tone falls in exactly three bins, so 0.7 against 0.007 reads 40 dB
    levels = sine(0.7, 5) + sine(0.007, 12, phase=1.1)
    assert codes.sndr_db(levels, 5) == pytest.approx(40.0, abs=1e-6)
    assert codes.sndr_db(sine(0.7, 9) + sine(0.07, 15), 9) == pytest.approx(20.0, abs=1e-6)


def test_sndr_leaves_out_dc_and_tones_beyond_the_band():
    levels = sine(0.7, 5) + sine(0.007, 12) + 0.3 + sine(0.5, 40)
    assert codes.sndr_db(levels, 5) == pytest.approx(40.0, abs=1e-6)


def test_sndr_against_white_noise():
    # Each Hann-windowed bin holds 3/8 N sigma^2 of noise and the tone 3/8 (A N / 2)^2 over its
    # three bins, so twelve noise bins give A^2 N / (48 sigma^2), 44.26 dB for 0.5 V and 10 mV.
    amplitude, sigma = 0.5, 0.01
    ratios = []
    for seed in range(300):
        noise = numpy.random.default_rng(seed).normal(0, sigma, COUNT)
        ratios.append(10 ** (-codes.sndr_db(sine(amplitude, 7) + noise, 7) / 10))
    expected = 10 * math.log10(amplitude ** 2 * COUNT / (48 * sigma ** 2))
    assert -10 * math.log10(numpy.mean(ratios)) == pytest.approx(expected, abs=0.3)


def test_sndr_of_the_wrong_bin_is_far_off():
    levels = sine(0.7, 5) + sine(0.007, 12)
    assert codes.sndr_db(levels, 6) < 10
    assert codes.sndr_db(levels, 4) < 10


def test_half_width_moves_bins_between_tone_and_noise():
    levels = sine(0.7, 9) + sine(0.07, 12)
    assert codes.sndr_db(levels, 9) == pytest.approx(20.0, abs=1e-6)
    # with three bins each side the second tone's lower bins join the tone
    assert codes.sndr_db(levels, 9, half_width=3) > 25


@pytest.mark.parametrize("cycles", [2, 16, 18, 0, 5.5, float("nan")])
def test_tone_outside_the_band_fails(cycles):
    with pytest.raises(codes.CodeError):
        codes.sndr_db(sine(0.7, 5) + sine(0.007, 12), cycles)


def test_sndr_without_noise_or_with_a_bad_level_fails():
    with pytest.raises(codes.CodeError):
        codes.sndr_db(sine(0.7, 5), 5)
    levels = sine(0.7, 5) + sine(0.007, 12)
    levels[100] = numpy.nan
    with pytest.raises(codes.CodeError):
        codes.sndr_db(levels, 5)


def test_coherent_tones():
    assert [codes.coherent_bin(f * 1e6, COUNT) for f in (2.5, 3.5, 4.5)] == [5, 7, 9]


@pytest.mark.parametrize("frequency", [2.6e6, 2.45e6, 0.1e6, float("nan")])
def test_tone_that_is_not_coherent_fails(frequency):
    with pytest.raises(codes.CodeError):
        codes.coherent_bin(frequency, COUNT)


# DECK

def deck(frequency=2.5e6):
    return tone.deck("header.spice", "cells.spice", VDD, 0.5, frequency)


def test_deck_holds_the_tone_and_clock_count_once():
    text = deck()
    assert len(re.findall(r"(?m)^vinp inpsrc cmsrc sin\(0 0\.17698\d* 2500000 0 0 0\)$", text)) == 1
    assert len(re.findall(r"(?m)^vinn inn_src cmsrc sin\(0 -0\.17698\d* 2500000 0 0 0\)$", text)) == 1
    assert "vin/2" not in text
    assert len(re.findall(r"(?m)^\.param clocks=", text)) == 1
    assert modulator.parameter(text, "clocks") == 568
    assert tone.AMPLITUDE == pytest.approx(0.354, abs=5e-4)


def test_phase_and_tolerance_of_a_comparison_run():
    # both inputs take the same phase, so the differential sine keeps its sign and only starts later
    text = tone.deck("header.spice", "cells.spice", VDD, 0.5, 2.5e6, phase_deg=90, tolerance="3e-4")
    assert len(re.findall(r"(?m)^vinp inpsrc cmsrc sin\(0 0\.17698\d* 2500000 0 0 90\)$", text)) == 1
    assert len(re.findall(r"(?m)^vinn inn_src cmsrc sin\(0 -0\.17698\d* 2500000 0 0 90\)$", text)) == 1
    assert len(re.findall(r"(?m)^\.option .*\breltol=3e-4\b", text)) == 1
    assert "reltol=1e-3" not in text
    # without one the deck takes the bench's own 3e-4, not the modulator's 1e-3
    assert len(re.findall(r"(?m)^\.option .*\breltol=3e-4\b", deck())) == 1
    other = tone.deck("header.spice", "cells.spice", VDD, 0.5, 2.5e6, tolerance="1e-4")
    assert len(re.findall(r"(?m)^\.option .*\breltol=1e-4\b", other)) == 1
    assert "reltol=3e-4" not in other


@pytest.mark.parametrize("phase", [float("nan"), float("inf")])
def test_phase_that_is_no_number_fails(phase):
    with pytest.raises(codes.CodeError):
        tone.deck("header.spice", "cells.spice", VDD, 0.5, 2.5e6, phase_deg=phase)


def test_deck_keeps_the_trim_and_settling_clocks_of_the_modulator():
    # the measured codes start at the same clock as in the modulator bench
    period = modulator.parameter(deck(), "tclk")
    plain = modulator.deck_text("header.spice", "cells.spice", {"vdd": VDD, "vin": 0})
    first = codes.sampling_instants(period / 2, period, COUNT, modulator.parameter(deck(), "clocks") * period)[0]
    reference = codes.sampling_instants(period / 2, period, modulator.MEASURED,
                                        modulator.parameter(plain, "clocks") * period)[0]
    assert first == pytest.approx(reference)


@pytest.mark.parametrize("change", [
    lambda t: re.sub(r"(?m)^vinp .*\n", "", t),
    lambda t: re.sub(r"(?m)^vinn .*\n", "", t),
    lambda t: re.sub(r"(?m)^(vinp .*)$", r"\1\n\1", t),
    lambda t: re.sub(r"(?m)^\.param clocks=.*\n", "", t),
    lambda t: t.replace(".param clocks=184", ".param clocks=184\n.param clocks=200"),
])
def test_deck_without_one_input_source_or_clock_count_fails(change):
    text = change(modulator.deck_text("header.spice", "cells.spice", {"vdd": VDD}))
    with pytest.raises(codes.CodeError):
        tone.with_tone(text, tone.AMPLITUDE, 2.5e6, 568)


# RUN FOLDER

def write_run(folder, sequence, clocks=568, settling_code=7):
    """Wrdata files of a run whose codes after the settling clocks are sequence, eight points a clock."""
    period = 3.90625e-9
    time = numpy.arange(clocks * 8 + 1) * period / 8
    measured_from = clocks - 1 - len(sequence)
    clock = numpy.floor((time - 0.6 * period) / period).astype(int)
    ones = numpy.where(clock < 0, 0, settling_code)
    inside = (clock >= measured_from) & (clock < measured_from + len(sequence))
    ones[inside] = numpy.asarray(sequence)[clock[inside] - measured_from]

    bits = VDD * (numpy.arange(7)[None, :] < ones[:, None])
    vectors = numpy.column_stack([bits, numpy.full(time.size, VDD), numpy.zeros(time.size)])
    start = numpy.column_stack([VDD - bits, numpy.full((time.size, 2), VDD)])
    trims = numpy.zeros((time.size, 28))
    trims[:, 0:4] = [VDD, 0, 0, 0]
    trims[:, 24:28] = [0, VDD, VDD, VDD]
    for name, table in (("codes.txt", vectors), ("start.txt", start), ("trims.txt", trims)):
        columns = [time if k % 2 == 0 else table[:, k // 2] for k in range(2 * table.shape[1])]
        numpy.savetxt(folder / name, numpy.column_stack(columns))


def sequence():
    levels = 3.5 + 3.5 * 0.7 * numpy.sin(2 * numpy.pi * 7 * numpy.arange(COUNT) / COUNT + 0.3)
    return numpy.clip(numpy.round(levels), 0, 7).astype(int)


def test_run_folder_gives_the_measured_codes(tmp_path):
    write_run(tmp_path, sequence())
    trims, sndr = tone.measure(tmp_path, deck(3.5e6), "tdone = 1.3e-07\n", VDD, 7)
    assert numpy.array_equal(numpy.loadtxt(tmp_path / "ones.txt"), sequence())
    assert trims == [8, 0, 0, 0, 0, 0, 7]
    assert sndr == pytest.approx(codes.sndr_db((sequence() - 3.5) / 3.5, 7), abs=1e-9)


def test_late_trim_is_refused(tmp_path):
    write_run(tmp_path, sequence())
    with pytest.raises(SystemExit):
        tone.measure(tmp_path, deck(3.5e6), "tdone = 1.6e-07\n", VDD, 7)


@pytest.mark.parametrize("case", [None, "tone_codes_garbled.txt", "tone_codes_truncated.txt"])
def test_missing_or_garbled_codes_fail(tmp_path, case):
    write_run(tmp_path, sequence())
    (tmp_path / "codes.txt").unlink()
    if case:
        shutil.copy(CASES / case, tmp_path / "codes.txt")
    with pytest.raises(codes.CodeError):
        tone.measure(tmp_path, deck(3.5e6), "tdone = 1.3e-07\n", VDD, 7)


# SUMMARY

def write_log(folder, corner, mhz, sndr, tone_mhz=None):
    log = folder / f"{corner}-{mhz}" / "spec" / "tone" / f"{corner}_tone_mhz_{mhz}" / "command.log"
    log.parent.mkdir(parents=True)
    text = (CASES / "tone_command.log").read_text()
    text = text.replace("tone_mhz = 3.5000", f"tone_mhz = {tone_mhz or mhz}")
    log.write_text(text.replace("sndr_db = 57.25", f"sndr_db = {sndr}"))


def test_summary_means_each_corner(tmp_path):
    for mhz, cold, hot in (("2.5", 50.0, 60.5), ("3.5", 56.0, 58.0), ("4.5", 65.0, 55.0)):
        write_log(tmp_path, "ss_cold", mhz, cold)
        write_log(tmp_path, "ss_hot", mhz, hot)
    lines, problems = summary.table(tmp_path, ["ss_cold", "ss_hot"], ["2.5", "3.5", "4.5"])
    assert problems == []
    assert lines[2] == "| ss_cold | 50.00 | 56.00 | 65.00 | 57.00 |"
    assert lines[3] == "| ss_hot | 60.50 | 58.00 | 55.00 | 57.83 |"


def test_summary_reads_the_bench_log():
    assert summary.figures(CASES / "tone_command.log")["sndr_db"] == 57.25
    assert summary.figures(CASES / "tone_command.log")["trim7"] == 10


@pytest.mark.parametrize("damage", ["missing", "garbled", "no figure", "other tone"])
def test_summary_of_a_bad_run_gives_no_mean(tmp_path, damage):
    write_log(tmp_path, "ss_cold", "2.5", 50.0)
    write_log(tmp_path, "ss_cold", "3.5", 56.0)
    if damage != "missing":
        write_log(tmp_path, "ss_cold", "4.5", 65.0, tone_mhz="2.5" if damage == "other tone" else None)
        log = next(tmp_path.glob("ss_cold-4.5/spec/tone/*/command.log"))
        if damage == "garbled":
            log.write_text(log.read_text().replace("sndr_db = 65.0", "sndr_db = 6x.0"))
        if damage == "no figure":
            log.write_text(log.read_text().replace("sndr_db = 65.0", ""))
    lines, problems = summary.table(tmp_path, ["ss_cold"], ["2.5", "3.5", "4.5"])
    assert len(problems) == 1
    assert lines[2] == "| ss_cold | 50.00 | 56.00 | no value | no value |"


def test_summary_exits_non_zero_on_a_bad_run(tmp_path, monkeypatch):
    write_log(tmp_path, "ss_cold", "2.5", 50.0)
    monkeypatch.setattr(sys, "argv", ["summary.py", str(tmp_path), "ss_cold", "--tones", "2.5", "3.5"])
    with pytest.raises(SystemExit) as stop:
        summary.main()
    assert stop.value.code == 1
