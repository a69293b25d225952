import math
import sys
from pathlib import Path

import numpy as np
import pytest

from post_scripts import run as run_post

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_post  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(3, 11, 321)

# Driver and load impedances at the break point, so that the double injection has work to do
Z_DRIVER = 300.0
Z_LOAD = 2000.0


def write_vectors(path, names, columns, frequency=FREQUENCY):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [frequency] + [part for column in columns for part in (column.real, column.imag)]
    np.savetxt(path, np.column_stack(rows), header=header, comments="", fmt="%.9e")


def write_case(folder, loop, gain, cm_loop_gain):
    """The files of a bench run for known loop gains and OTA gain."""
    folder.mkdir(parents=True, exist_ok=True)
    ratio = Z_DRIVER / Z_LOAD
    controlled = -loop * (1 + ratio)
    tv = -controlled + ratio
    ti = (1 - controlled) / ratio
    one = np.ones_like(FREQUENCY, dtype=complex)
    write_vectors(folder / "loop_dm_v.txt", ["va", "vb"], [-tv, one])
    write_vectors(folder / "loop_dm_i.txt", ["ia", "ib"], [-ti, one])
    write_vectors(folder / "loop_gain.txt", ["vout", "vsum"], [gain, one])
    s = 2j * np.pi * FREQUENCY
    forward = 5 / (1 + s / (2 * np.pi * 30e6))
    write_vectors(folder / "loop_cm_ref.txt", ["vocm", "vctl"], [forward, one])
    write_vectors(folder / "loop_cm_inj.txt", ["vocm", "vctl"], [one, -cm_loop_gain / forward])


def integrator_loop(frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    gain = 400 / ((1 + s / (2 * np.pi * 2e6)) * (1 + s / (2 * np.pi * 700e6)))
    feedback = 0.6 * s * 6.4e-9 / (1 + s * 6.4e-9)
    return gain * feedback, gain


def cm_loop(frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return 300 / ((1 + s / (2 * np.pi * 0.5e6)) * (1 + s / (2 * np.pi * 250e6)))


def reference_margin(loop_of_frequency):
    """Unity-gain frequency and phase margin from a dense grid, independent of the bench's sampling."""
    frequency = np.logspace(6, 11, 400001)
    loop = loop_of_frequency(frequency)
    magnitude = np.abs(loop)
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    return frequency[k], 180 + math.degrees(np.angle(loop[k]))


def test_known_two_pole_loop():
    figures = loop_post.analyse(CASES / "loop_twopole")
    ugf, margin = reference_margin(lambda f: integrator_loop(f)[0])
    cm_ugf, cm_margin = reference_margin(cm_loop)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(400), abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["cm_ugf_mhz"] == pytest.approx(cm_ugf / 1e6, rel=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(cm_margin, abs=0.5)
    # hand check: |T| = 400/(206.4 x 1.161) x 0.599 = 1.00 and the phase is -89.7 - 30.5 + 3.4 deg
    assert figures["ugf_mhz"] == pytest.approx(412.7, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(63.2, abs=0.3)


def test_stored_case_matches_its_model(tmp_path):
    loop, gain = integrator_loop()
    write_case(tmp_path, loop, gain, cm_loop())
    assert loop_post.analyse(tmp_path) == pytest.approx(loop_post.analyse(CASES / "loop_twopole"), rel=1e-6)


def test_sign_flip_loses_180_degrees(tmp_path):
    loop, gain = integrator_loop()
    write_case(tmp_path, -loop, gain, cm_loop())
    figures = loop_post.analyse(tmp_path)
    _, margin = reference_margin(lambda f: integrator_loop(f)[0])
    assert figures["pm_deg"] == pytest.approx(margin - 180, abs=0.5)
    assert figures["pm_deg"] < 0


def shaped_loop(first_phase, second_phase):
    """|T| falls through 1 at 100 MHz, rises above it at 200 MHz and falls again at 400 MHz, with the
    phase given at the two downward crossings and linear in log f between them."""
    decade = np.log10(FREQUENCY / 1e8)
    magnitude_db = np.interp(np.log10(FREQUENCY), [3, 8, np.log10(1.5e8), np.log10(2e8), np.log10(4e8), 11],
                             [100, 0, -6, 3, 0, -140])
    phase = first_phase + (second_phase - first_phase) * decade / np.log10(4)
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-100, -124), (-160, -136)])
def test_worst_crossing_in_both_orders(tmp_path, first, second):
    loop = shaped_loop(first, second)
    write_case(tmp_path, loop, np.full_like(loop, 400), cm_loop())
    figures = loop_post.analyse(tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(400, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 + min(first, second), abs=0.5)


def test_loop_that_never_reaches_unity(tmp_path):
    loop, gain = integrator_loop()
    write_case(tmp_path, loop / 1e4, gain, cm_loop())
    with pytest.raises(loop_post.LoopError):
        loop_post.analyse(tmp_path)


def test_script_prints_figures():
    result = run_post("loop_post.py", CASES / "loop_twopole")
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gain_db", "ugf_mhz", "pm_deg", "cm_ugf_mhz", "cm_pm_deg"]


def test_missing_file_fails():
    result = run_post("loop_post.py", CASES / "loop_missing")
    assert result.returncode != 0
    assert "loop_cm_inj.txt" in result.stderr


def test_garbled_file_fails():
    result = run_post("loop_post.py", CASES / "loop_garbled")
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_post.main(["loop_post.py"]) != 0
