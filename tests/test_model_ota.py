import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ota  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_ota"
FREQUENCY = np.logspace(3, 11, 161)

# Integrator 2 as stored in the known case
R2 = 3750.0
RZ = 2360.0
C2 = 3.55e-12
OTA_GAIN = 600.0
OTA_POLE = 1e6
BANDWIDTH = 1.2e9


def write_vectors(path, names, columns, frequency=FREQUENCY):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [frequency] + [part for column in columns for part in (column.real, column.imag)]
    np.savetxt(path, np.column_stack(rows), header=header, comments="", fmt="%.9e")


def integrator2_columns(frequency=FREQUENCY, sign=1):
    """Integrator 2 with a first-order lag at BANDWIDTH against its ideal, and the element currents."""
    s = 2j * np.pi * frequency
    ideal = (RZ + 1 / (s * C2)) / R2
    vin = np.ones_like(s)
    vout = sign * ideal / (1 + s / (2 * np.pi * BANDWIDTH))
    vsum = vout * (1 + s / (2 * np.pi * OTA_POLE)) / OTA_GAIN
    return [vout, vin, vsum, np.full_like(s, 1 / R2), np.full_like(s, 1 / RZ), s * C2]


def write_int2(folder, columns):
    folder.mkdir(parents=True, exist_ok=True)
    write_vectors(folder / "int2.txt", ["vout", "vin", "vsum", "yr2", "yrz", "yc2"], columns)


# BANDWIDTH

@pytest.mark.parametrize("corner", [450e6, 900e6])
def test_first_order_bandwidth(corner):
    ratio = 1 / (1 + 1j * FREQUENCY / corner)
    assert ota.bandwidth(FREQUENCY, ratio) == pytest.approx(corner, rel=0.01)


def test_peaking_bandwidth_against_dense_grid():
    def second_order(frequency):
        s = 2j * np.pi * frequency / 1e9
        return 1 / (s * s + s / 0.85 + 1)

    dense = np.logspace(7, 10, 300001)
    magnitude = np.abs(second_order(dense))
    assert magnitude.max() > 1.01
    expected = dense[np.nonzero(magnitude < 1 / math.sqrt(2))[0][0]]
    assert ota.bandwidth(FREQUENCY, second_order(FREQUENCY)) == pytest.approx(expected, rel=0.01)


def test_inverted_ratio_fails():
    with pytest.raises(ota.BlockError):
        ota.bandwidth(FREQUENCY, -1 / (1 + 1j * FREQUENCY / 900e6))


def test_ideal_off_by_two_fails():
    with pytest.raises(ota.BlockError):
        ota.bandwidth(FREQUENCY, 2 / (1 + 1j * FREQUENCY / 900e6))


def test_ratio_that_never_falls_fails():
    with pytest.raises(ota.BlockError):
        ota.bandwidth(FREQUENCY, np.ones_like(FREQUENCY, dtype=complex))


# PHASE POLE

@pytest.mark.parametrize("corner", [450e6, 900e6])
def test_first_order_phase_pole(corner):
    assert ota.phase_pole(FREQUENCY, 1 / (1 + 1j * FREQUENCY / corner)) == pytest.approx(corner, rel=0.01)


def test_peaking_lags_before_its_3_db_point():
    def second_order(frequency):
        s = 2j * np.pi * frequency / 1e9
        return 1 / (s * s + s / 0.85 + 1)

    dense = np.logspace(7, 10, 300001)
    expected = dense[np.nonzero(np.degrees(np.angle(second_order(dense))) < -45)[0][0]]
    assert ota.phase_pole(FREQUENCY, second_order(FREQUENCY)) == pytest.approx(expected, rel=0.01)
    assert ota.phase_pole(FREQUENCY, second_order(FREQUENCY)) < 0.6 * ota.bandwidth(FREQUENCY, second_order(FREQUENCY))


def test_phase_pole_of_an_inverted_ratio_fails():
    with pytest.raises(ota.BlockError):
        ota.phase_pole(FREQUENCY, -1 / (1 + 1j * FREQUENCY / 900e6))


def test_ratio_that_never_lags_fails():
    with pytest.raises(ota.BlockError):
        ota.phase_pole(FREQUENCY, np.ones_like(FREQUENCY, dtype=complex))


# INTEGRATOR 2 FILE

def test_known_integrator2():
    figures = ota.int2_figures(CASES / "integrator2")
    assert figures["int2_bandwidth_mhz"] == pytest.approx(BANDWIDTH / 1e6, rel=0.01)
    assert figures["int2_pole_mhz"] == pytest.approx(BANDWIDTH / 1e6, rel=0.01)
    assert figures["ota2_gain_db"] == pytest.approx(20 * math.log10(OTA_GAIN), abs=0.05)


def test_stored_case_matches_its_model(tmp_path):
    write_int2(tmp_path, integrator2_columns())
    assert ota.int2_figures(tmp_path) == pytest.approx(ota.int2_figures(CASES / "integrator2"), rel=1e-6)


def test_inverted_integrator2_fails(tmp_path):
    write_int2(tmp_path, integrator2_columns(sign=-1))
    with pytest.raises(ota.BlockError):
        ota.int2_figures(tmp_path)


def test_swapped_resistors_fail(tmp_path):
    columns = integrator2_columns()
    columns[3], columns[4] = columns[4], columns[3]
    write_int2(tmp_path, columns)
    with pytest.raises(ota.BlockError):
        ota.int2_figures(tmp_path)


def test_missing_integrator2_file_fails(tmp_path):
    with pytest.raises(ota.BlockError, match="int2.txt"):
        ota.int2_figures(tmp_path)


def test_garbled_integrator2_file_fails():
    with pytest.raises(ota.BlockError):
        ota.int2_figures(CASES / "garbled")


# OTA1 LOOP FILES

def ota1_loop(frequency):
    s = 2j * np.pi * frequency
    gain = 500 / ((1 + s / (2 * np.pi * 2e6)) * (1 + s / (2 * np.pi * 1.5e9)))
    feedback = 0.6 * s * 6.4e-9 / (1 + s * 6.4e-9)
    return gain * feedback, gain


def write_ota1(folder):
    """The three files of the OTA1 deck for a known loop, with unequal driver and load impedances."""
    loop, gain = ota1_loop(FREQUENCY)
    ratio = 300.0 / 2000.0
    controlled = -loop * (1 + ratio)
    one = np.ones_like(loop)
    write_vectors(folder / "ota1_dm_v.txt", ["va", "vb"], [controlled - ratio, one])
    write_vectors(folder / "ota1_dm_i.txt", ["ia", "ib"], [-(1 - controlled) / ratio, one])
    write_vectors(folder / "ota1_gain.txt", ["vout", "vsum"], [gain, one])


def test_known_ota1_loop(tmp_path):
    write_ota1(tmp_path)
    figures = ota.ota1_figures(tmp_path)

    dense = np.logspace(7, 10, 300001)
    loop = ota1_loop(dense)[0]
    k = np.nonzero(np.abs(loop[:-1]) >= 1)[0][-1]
    assert figures["ota1_ugf_mhz"] == pytest.approx(dense[k] / 1e6, rel=0.01)
    assert figures["ota1_pm_deg"] == pytest.approx(180 + math.degrees(np.angle(loop[k])), abs=0.5)
    assert figures["ota1_gain_db"] == pytest.approx(20 * math.log10(500), abs=0.05)


def test_missing_ota1_file_fails(tmp_path):
    write_ota1(tmp_path)
    (tmp_path / "ota1_dm_i.txt").unlink()
    with pytest.raises(ota.BlockError, match="ota1_dm_i.txt"):
        ota.ota1_figures(tmp_path)


# LOGS AND RUNS

def test_printed_value():
    assert ota.printed("x\nout_diff_mv = -0.0421\n", "out_diff_mv") == pytest.approx(-0.0421)


@pytest.mark.parametrize("log", ["nothing here\n", "out_diff_mv = abc\n", "out_diff_mv = nan\n"])
def test_unprinted_or_garbled_value_fails(log):
    with pytest.raises(ota.BlockError):
        ota.printed(log, "out_diff_mv")


def test_error_line_fails():
    with pytest.raises(ota.BlockError, match="invalid"):
        ota.check_log("No. of Data Rows : 1\nError: RHS \"v(nowhere)\" invalid\n", "deck")


def run_case(folder, name):
    return ota.run_deck(folder, name, (CASES / f"{name}.sp").read_text())


def test_deck_that_runs(tmp_path):
    assert "out_diff_mv = 0.25" in run_case(tmp_path, "balanced")


@pytest.mark.parametrize("name", ["broken", "control_error", "silent", "unbalanced"])
def test_deck_that_fails(tmp_path, name):
    with pytest.raises(ota.BlockError):
        run_case(tmp_path, name)


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(ota.BlockError, match="header"):
        ota.measure(tmp_path / "run", tmp_path / "header.spice", netlist)


# CIRCUIT FILES

def test_element_sizes_read_from_the_circuit():
    nodes, model, parameters = ota.element(ota.INTEGRATOR2, "xrzp")
    assert nodes == ["kp", "outn", "vss"]
    assert model == "rppd"
    assert parameters == {"w": "1u", "l": "8.92u"}


def test_placed_line_keeps_the_body_node():
    line = ota.placed(ota.INTEGRATOR2, "xr2p", ["a", "b"], "xr2")
    assert line == "xr2 a b vss rppd w=1u l=14.32u"


def test_missing_element_fails():
    with pytest.raises(ota.BlockError):
        ota.element(ota.INTEGRATOR2, "xr9p")


def test_missing_circuit_file_fails(tmp_path):
    with pytest.raises(ota.BlockError):
        ota.element(tmp_path / "none.spice", "xr2p")


def test_servo_taken_from_the_bench():
    lines = ota.servo_lines(ota.OTA2_BENCH).splitlines()
    assert [line.split()[0] for line in lines] == list(ota.SERVO)


def test_bench_without_servo_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    shutil.copy(ROOT / "tests" / "cases" / "model_ota" / "balanced.sp", deck)
    with pytest.raises(ota.BlockError, match="esense"):
        ota.servo_lines(deck)


# The model's OTA1 deck is the ota1 bench's netlist, whose integrator elements are typed again there.
BENCH_COPIES = [
    ("ota1.sp", "xrip", "dhalo_integrator1.spice", "xrinp"),
    ("ota1.sp", "xc1p", "dhalo_integrator1.spice", "xc1p"),
    ("ota1.sp", "xrgp", "dhalo_integrator1.spice", "xrgp"),
    ("ota1.sp", "xsw1", "dhalo_integrator1.spice", "xs1"),
    ("ota1.sp", "xr2p", "dhalo_integrator2.spice", "xr2p"),
    ("ota2.sp", "xr2p", "dhalo_integrator2.spice", "xr2p"),
    ("ota2.sp", "xc2p", "dhalo_integrator2.spice", "xc2p"),
    ("ota2.sp", "xrzp", "dhalo_integrator2.spice", "xrzp"),
    ("ota2.sp", "xsw1", "dhalo_integrator2.spice", "xs1"),
    ("ota2.sp", "xsw3", "dhalo_integrator2.spice", "xs3"),
    ("ota2.sp", "xrgp", "dhalo_integrator1.spice", "xrgp"),
]


@pytest.mark.parametrize("bench, copy, circuit, original", BENCH_COPIES)
def test_bench_elements_match_the_circuit(bench, copy, circuit, original):
    _, bench_model, bench_sizes = ota.element(ROOT / "benches" / bench, copy)
    _, model, sizes = ota.element(ota.CIRCUIT / circuit, original)
    assert (bench_model, bench_sizes) == (model, sizes)


def test_first_dip_below_3_db_sets_the_bandwidth():
    s = 2j * np.pi * FREQUENCY
    notch = (s * s + s * 2 * np.pi * 300e6 / 30 + (2 * np.pi * 300e6) ** 2) / (
        s * s + s * 2 * np.pi * 300e6 / 3 + (2 * np.pi * 300e6) ** 2)
    ratio = notch / (1 + s / (2 * np.pi * 900e6))
    found = ota.bandwidth(FREQUENCY, ratio)
    assert 200e6 < found < 300e6
