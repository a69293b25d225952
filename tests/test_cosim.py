import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/cosim_trim.sp"
OVERLOAD_DECK = ROOT / "tests/cases/cosim_overload.sp"
INCLUDE = ROOT / "benches/trim_logic.inc"
LIBRARY = ROOT / "build/cosim/dhalo_trim_cosim.so"

VDD = 1.2
PERIOD = 3.90625e-9
SETTLE_CLOCKS = 4
RESET_CLOCKS = 2          # reset synchronizer
TRIAL_CLOCKS = 6          # two waiting clocks, three samples and the decision
SEARCH_CLOCKS = 4 * TRIAL_CLOCKS
EXPECTED_CODES = [3, 12, 1, 8, 15, 13, 10]
RUN_LENGTH = 24           # the wrapper keeps the default of dhalo_logic
PULSE_CLOCKS = 2


# HELPERS

def rising_edges(time, wave):
    above = wave >= VDD / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index]


def levels_after(time, data, edges):
    """Logic levels half a period after each edge, one row per edge."""
    rows = np.searchsorted(time, edges + PERIOD / 2)
    if rows.size and rows[-1] >= len(time):
        raise ValueError("the run ends less than half a period after an edge")
    return (data[rows] > VDD / 2).astype(int)


def codes_of(trim_levels):
    """Codes of comparators 1 to 7 from columns trim1_3, trim1_2 ... trim7_0."""
    weights = np.array([8, 4, 2, 1])
    return trim_levels.reshape(len(trim_levels), 7, 4) @ weights


def read_waves(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    values = np.loadtxt(lines[1:], ndmin=2)
    if values.shape[1] != len(names) or names[:3] != ["time", "v(clk)", "v(rst_n)"]:
        raise ValueError(f"unexpected columns in {path}")
    return names, values


# RUN

def simulate(deck_path, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run 'make cosim' first"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    shutil.copy(spiceinit, folder / ".spiceinit")
    include = folder / "trim_logic.inc"
    include.write_text(INCLUDE.read_text().replace("$ROOT", str(ROOT)))
    deck = deck_path.read_text().replace("$ROOT/benches/trim_logic.inc", str(include))
    (folder / "deck.sp").write_text(deck.replace("$ROOT", str(ROOT)))

    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^.*(error|cannot open|failed to load).*$", log), log[-2000:]

    names, values = read_waves(folder / f"{deck_path.stem}.dat")
    time = values[:, 0]
    edges = rising_edges(time, values[:, 1])
    release = rising_edges(time, values[:, 2])
    assert len(release) == 1
    after = edges[(edges > release[0]) & (edges + PERIOD / 2 < time[-1])]
    levels = levels_after(time, values[:, 3:], after)
    return {"edges": edges, "after": after, "levels": levels, "names": names[3:],
            "time": time, "values": values}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return simulate(DECK, tmp_path_factory.mktemp("cosim"))


@pytest.fixture(scope="module")
def overload(tmp_path_factory):
    return simulate(OVERLOAD_DECK, tmp_path_factory.mktemp("cosim_overload"))


# CHECKS

def test_columns_follow_the_port_order(run):
    names = run["names"]
    assert names[:3] == ["v(done)", "v(hold)", "v(cal)"]
    assert names[3:7] == ["v(trim1_3)", "v(trim1_2)", "v(trim1_1)", "v(trim1_0)"]
    assert names[-1] == "v(trim7_0)"


def test_hold_and_cal_high_from_the_operating_point(run):
    time, values = run["time"], run["values"]
    early = time < run["after"][RESET_CLOCKS + SETTLE_CLOCKS + SEARCH_CLOCKS - 1]
    assert time[0] == 0 and early[0]
    assert np.all(values[early, 4] > 0.9 * VDD)
    assert np.all(values[early, 5] > 0.9 * VDD)
    assert np.all(values[early, 3] < 0.1 * VDD)


def test_codes_stay_zero_while_settling(run):
    codes = codes_of(run["levels"][:, 3:])
    start = RESET_CLOCKS + SETTLE_CLOCKS
    assert np.all(codes[:start - 1] == 0)
    assert list(codes[start - 1]) == [8] * 7


def test_done_rises_as_hold_and_cal_fall(run):
    levels = run["levels"]
    last = RESET_CLOCKS + SETTLE_CLOCKS + SEARCH_CLOCKS - 1
    assert list(levels[last - 1, :3]) == [0, 1, 1]
    assert list(levels[last, :3]) == [1, 0, 0]
    assert np.all(levels[last:, :3] == [1, 0, 0])


def test_final_codes(run):
    codes = codes_of(run["levels"][:, 3:])
    last = RESET_CLOCKS + SETTLE_CLOCKS + SEARCH_CLOCKS - 1
    assert list(codes[last]) == EXPECTED_CODES
    assert np.all(codes[last:] == EXPECTED_CODES)
    assert len(codes) - last >= 3


def test_trials_follow_the_search(run):
    codes = codes_of(run["levels"][:, 3:])
    start = RESET_CLOCKS + SETTLE_CLOCKS - 1
    trials = [list(codes[start + TRIAL_CLOCKS * n]) for n in range(4)]
    assert trials[1] == [4, 12, 4, 12, 12, 12, 12]
    assert trials[2] == [2, 14, 2, 10, 14, 14, 10]
    assert trials[3] == [3, 13, 1, 9, 15, 13, 11]


# OVERLOAD
# Every comparator reads 1, so the search keeps every bit and the codes after it are all high.
# Codes seen during a pulse are not counted, so a pulse follows every RUN_LENGTH + 2 clocks.

def test_overload_keeps_the_trim(overload):
    levels = overload["levels"]
    last = RESET_CLOCKS + SETTLE_CLOCKS + SEARCH_CLOCKS - 1
    codes = codes_of(levels[:, 3:])
    assert np.all(codes[last:] == 15)
    assert np.all(levels[last:, 0] == 1) and np.all(levels[last:, 2] == 0)


def test_overload_pulses_hold(overload):
    levels = overload["levels"]
    last = RESET_CLOCKS + SETTLE_CLOCKS + SEARCH_CLOCKS - 1
    hold = levels[last:, 1]
    assert len(hold) >= 2 * (RUN_LENGTH + PULSE_CLOCKS) + 1
    cycle = [0] * RUN_LENGTH + [1] * PULSE_CLOCKS
    expected = (cycle * (len(hold) // len(cycle) + 1))[:len(hold)]
    assert list(hold) == expected


# HELPER CHECKS

def test_codes_of_reads_msb_first():
    levels = np.zeros((1, 28), dtype=int)
    levels[0, 0] = 1     # trim1_3
    levels[0, 27] = 1    # trim7_0
    assert list(codes_of(levels)[0]) == [8, 0, 0, 0, 0, 0, 1]


def test_rising_edges_ignore_falling_ones():
    time = np.arange(8.0)
    wave = np.array([0, VDD, VDD, 0, 0, VDD, 0, 0])
    assert list(rising_edges(time, wave)) == [0.0, 4.0]


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(clk) v(rst_n)\n0 0\n")
    with pytest.raises(ValueError):
        read_waves(path)
    path.write_text("time v(done) v(rst_n)\n0 0 0\n")
    with pytest.raises(ValueError):
        read_waves(path)
