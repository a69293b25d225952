import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures, loop  # noqa: E402

# Block figures of the typical corner, typed from a model run of the blocks at tt
TYPICAL = {
    "r_in_ohm": 8000.0, "c1_f": 0.49e-12, "r_g_ohm": 180e3, "r2_ohm": 3750.0, "c2_f": 3.55e-12, "r_z_ohm": 2360.0,
    "ota1_gain_db": 56.7, "ota2_gain_db": 50.0, "ota1_ugf_mhz": 930.0, "int2_pole_mhz": 457.0,
    "latency_overdrive_mv": [0.3, 1, 10, 43], "latency_up_ns": [0.473, 0.448, 0.430, 0.428],
    "latency_down_ns": [0.482, 0.454, 0.433, 0.432], "preamp_tau_ns": 0.19, "noise_nv": 31.7,
    "dac_step_ua": [-8.659] * 7, "thresholds_mv": [-192.9, -128.6, -64.3, 0.0, 64.3, 128.6, 192.9],
    "raw_offset_mv": [1.49] * 7, "trim_step_mv": [5.25] * 7, "half_lsb_mv": [2.98] * 7,
}


def test_full_scale_from_unit_currents_and_input_resistance():
    model = figures.loop_from(TYPICAL, 1.2)
    # 7 x 8.659 uA through 8050 Ohm
    assert figures.full_scale(model) == pytest.approx(0.48793, abs=1e-5)


def test_units_reach_the_loop():
    model = figures.loop_from(TYPICAL, 1.2)
    assert model.bandwidth1 == pytest.approx(930e6)
    assert model.delay_overdrives == pytest.approx((0.3e-3, 1e-3, 10e-3, 43e-3))
    assert model.delays_up == pytest.approx((0.473e-9, 0.448e-9, 0.430e-9, 0.428e-9))
    assert model.delays_down[0] == pytest.approx(0.482e-9)
    assert model.noise == pytest.approx(31.7e-9)
    assert model.gain1 == pytest.approx(10 ** (56.7 / 20))
    assert model.thresholds[6] == pytest.approx(0.1929)
    assert model.swing == pytest.approx(0.9)


# raw_offset_mv sits between codes 7 and 8, so the codes leave it half a step plus whole steps away
@pytest.mark.parametrize("raw, step, left", [(1.49, 5.25, -1.135), (-9.7, 5.25, -1.825), (9.7, 5.25, 1.825),
                                             (14.8, -5.25, 1.675), (60.0, 5.25, 60.0 - 7.5 * 5.25)])
def test_residual_after_the_search(raw, step, left):
    assert figures.residual(raw, step) == pytest.approx(left, abs=1e-9)


def test_residual_offsets_reach_the_loop():
    changed = {**TYPICAL, "raw_offset_mv": [-9.7, 1.49, 0, 0, 0, 0, 9.7]}
    model = figures.loop_from(changed, 1.2)
    assert model.offsets[0] == pytest.approx(-1.825e-3)
    assert model.offsets[6] == pytest.approx(1.825e-3)


@pytest.mark.parametrize("name", ["r_in_ohm", "dac_step_ua", "noise_nv", "thresholds_mv", "latency_overdrive_mv",
                                  "latency_down_ns"])
def test_missing_figure_fails(name):
    broken = dict(TYPICAL)
    del broken[name]
    with pytest.raises(loop.LoopError):
        figures.loop_from(broken, 1.2)


@pytest.mark.parametrize("name, value", [("c1_f", "0.49p"), ("c1_f", float("nan")), ("dac_step_ua", [-8.7] * 6),
                                         ("ota1_ugf_mhz", -930.0), ("thresholds_mv", [0.0] * 7),
                                         ("c1_f", True), ("latency_up_ns", [0.473, 0.448, 0.430]),
                                         ("latency_overdrive_mv", [0.3, 10, 1, 43]),
                                         ("latency_overdrive_mv", [0, 1, 10, 43]),
                                         ("latency_down_ns", [0.482, 0.454, -0.433, 0.432]),
                                         ("latency_up_ns", [0.473, "0.448", 0.430, 0.428]),
                                         ("latency_overdrive_mv", 10.0)])
def test_garbled_figure_fails(name, value):
    with pytest.raises(loop.LoopError):
        figures.loop_from({**TYPICAL, name: value}, 1.2)
