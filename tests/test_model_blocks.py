import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "blocks"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))
from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402
import cases  # noqa: E402


def log(name):
    return (CASES / name).read_text()


# CIRCUIT FILES

def test_sizes_as_written():
    path = CASES / "integrator.spice"
    assert blocks.device_size(path, "xrinp", "rppd") == "w=1u l=30.9u"
    assert blocks.device_size(path, "xc1p", "cap_cmim") == "w=18u l=18u"


@pytest.mark.parametrize("name, device", [("xrgp", "rppd"), ("xrzp", "rppd"), ("xr2p", "rppd"), ("xrold", "rppd"),
                                          ("xc2p", "cap_cmim")])
def test_duplicate_wrong_unsized_or_absent_instances_fail(name, device):
    with pytest.raises(BlockError):
        blocks.device_size(CASES / "integrator.spice", name, device)


def test_missing_circuit_file_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.device_size(tmp_path / "absent.spice", "xrinp", "rppd")


def test_project_sizes_fill_every_deck(tmp_path):
    fields = {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice", "CIRCUIT": blocks.CIRCUIT,
              **blocks.sizes()}
    assert fields["xrinp"] == "w=1u l=30.9u"
    assert fields["xrref3"] == "w=1u l=30.9u m=25"
    for name in blocks.DECK_NAMES:
        assert f'.include "{fields["HEADER"]}"' in blocks.deck_text(name, fields)
    fields.pop("xc2p")
    with pytest.raises(BlockError):
        blocks.deck_text("passives", fields)


# LOGS

def test_passives_known_values():
    found = blocks.passive_figures(log("passives.log"))
    assert found["r_in_ohm"] == pytest.approx(8008.75, rel=1e-6)
    assert found["r_g_ohm"] == pytest.approx(180413.8, rel=1e-6)
    assert found["c1_f"] == pytest.approx(0.48888e-12, rel=1e-6)
    assert found["c2_f"] == pytest.approx(3.5507e-12, rel=1e-4)


@pytest.mark.parametrize("name", ["passives_garbled.log", "passives_negative.log", "passives_twice.log",
                                  "noise.log"])
def test_garbled_negative_repeated_or_absent_passives_fail(name):
    with pytest.raises(BlockError):
        blocks.passive_figures(log(name))


def test_dac_steps_in_cell_order_and_sign():
    found = blocks.dac_figures(log("dac.log"))
    assert found["dac_step_ua"] == pytest.approx([-(8.60 + 0.01 * k) for k in range(1, 8)], abs=1e-9)
    assert found["i_ref_ua"] == pytest.approx(30.4638, abs=1e-4)
    assert found["vref_over_r_ref_ua"] == pytest.approx(30.6038, abs=1e-4)

    # A cell whose high d pushes current the way a positive input does reads positive
    pushing = blocks.dac_figures(log("dac_pushing.log"))
    assert pushing["dac_step_ua"] == pytest.approx([8.60 + 0.01 * k for k in range(1, 8)], abs=1e-9)


def test_missing_dac_cell_fails():
    with pytest.raises(BlockError):
        blocks.dac_figures(log("dac_missing_cell.log"))


def test_preamplifier_pole_and_noise():
    assert blocks.preamp_figures(log("preamp.log"))["preamp_tau_ns"] == pytest.approx(0.131365 / math.log(2), rel=1e-6)
    assert blocks.noise_figures(log("noise.log"))["noise_nv"] == pytest.approx(31.6947, rel=1e-5)
    with pytest.raises(BlockError):
        blocks.noise_figures(log("preamp.log"))


@pytest.mark.parametrize("name", ["meas_failed.log", "timestep.log"])
def test_failed_measure_or_transient_fails(name):
    with pytest.raises(BlockError):
        blocks.check_log(log(name), name)


def test_clean_logs_pass():
    for name in ("passives.log", "dac.log", "preamp.log", "noise.log"):
        blocks.check_log(log(name), name)


# QUANTIZER

def test_zero_crossing_of_a_bent_curve():
    x = np.linspace(-0.05, 0.05, 11)
    y = (x - 0.0123) * (1 + 5 * x) + 2 * (x - 0.0123) ** 3
    assert blocks.zero_crossing(x, y) == pytest.approx(0.0123, abs=1e-9)
    assert blocks.zero_crossing(x, -y) == pytest.approx(0.0123, abs=1e-9)
    with pytest.raises(BlockError):
        blocks.zero_crossing(x, y * y + 1e-3)
    with pytest.raises(BlockError):
        blocks.zero_crossing(x, np.cos(200 * x))


def test_known_thresholds_offsets_steps_and_half_lsb():
    found = blocks.quantizer_figures(CASES / "trips.txt")
    assert found["thresholds_mv"] == pytest.approx(cases.THRESHOLDS, abs=1e-6)
    assert found["raw_offset_mv"] == pytest.approx(cases.RAW, abs=1e-3)
    assert found["trim_step_mv"] == pytest.approx(cases.STEPS, abs=1e-3)
    assert found["half_lsb_mv"] == pytest.approx(cases.HALVES, abs=1e-3)


@pytest.mark.parametrize("name", ["trips_missing_setting.txt", "trips_no_crossing.txt", "trips_moving_tap.txt",
                                  "trips_garbled.txt", "latency.txt", "absent.txt"])
def test_broken_sweeps_fail(name):
    with pytest.raises(BlockError):
        blocks.quantizer_figures(CASES / name)


# LATENCY

def test_known_delay_table_from_the_waveform():
    delays = blocks.step_delays(CASES / "latency.txt")
    assert set(delays) == {(direction, od) for direction in ("up", "down") for od in (0.3, 1, 10, 43)}
    for (direction, od), value in delays.items():
        assert value == pytest.approx(cases.delay(direction, od), abs=0.5e-12), (direction, od)

    found = blocks.latency_figures(CASES / "latency.txt")
    assert found["latency_overdrive_mv"] == [0.3, 1, 10, 43]
    assert found["latency_up_ns"] == pytest.approx([cases.UP_NS[od] for od in (0.3, 1, 10, 43)], abs=1e-3)
    assert found["latency_down_ns"] == pytest.approx([cases.DOWN_NS[od] for od in (0.3, 1, 10, 43)], abs=1e-3)


@pytest.mark.parametrize("name", ["latency_swapped_sign.txt", "latency_one_overdrive.txt", "latency_no_small_step.txt",
                                  "latency_no_step_down.txt", "latency_garbled.txt", "latency_garbled_row.txt",
                                  "trips.txt", "absent.txt"])
def test_broken_latency_runs_fail(name):
    with pytest.raises(BlockError):
        blocks.latency_figures(CASES / name)


def test_dc_deck_ends_after_the_sweep():
    fields = {"HEADER": "header.spice", "NETLIST": "cells.spice", "CIRCUIT": blocks.CIRCUIT, **blocks.sizes()}
    text = blocks.without_latency(blocks.deck_text("quantizer", fields))
    assert "wrdata trips.txt" in text
    assert "tran" not in text.split(".control")[1]
    assert text.rstrip().endswith("quit\n.endc\n.end")
    with pytest.raises(BlockError):
        blocks.without_latency(text)


# WHOLE MEASUREMENT

def test_missing_header_or_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(BlockError):
        blocks.measure(tmp_path / "run", tmp_path / "header.spice", netlist)
    with pytest.raises(BlockError):
        blocks.measure(tmp_path / "run", netlist, tmp_path / "absent.spice")


def test_failing_deck_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.run_deck(tmp_path, "broken", "broken deck\nxnothing a b no_such_cell\n.op\n.end\n")
