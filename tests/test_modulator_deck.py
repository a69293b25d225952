import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codes  # noqa: E402
import modulator  # noqa: E402

SOLVED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nInitial Transient Solution\n"


def deck():
    return modulator.deck_text("header.spice", "cells.spice", {"vdd": 1.2, "vin": 0.25})


def test_gmin_factor_and_probe_stop_are_set():
    text = modulator.with_gmin_factor(deck(), 1.5, "0.5n")
    assert re.search(r"(?m)^\.option\s.*\bgminfactor=1\.5(\s|$)", text)
    assert "gminfactor=3" not in text
    assert re.search(r"(?m)^\.tran \{tclk/16\} 0\.5n 0 \{tclk/64\}$", text)


def test_full_run_keeps_its_length():
    text = modulator.with_gmin_factor(deck(), 2)
    assert re.search(r"(?m)^\.tran \{tclk/16\} \{clocks\*tclk\} ", text)


@pytest.mark.parametrize("change", [lambda t: t.replace(" gminfactor=3", ""),
                                    lambda t: t + "\n.option gminfactor=5\n"])
def test_deck_without_one_gmin_option_fails(change):
    with pytest.raises(codes.CodeError):
        modulator.with_gmin_factor(change(deck()), 2)


def test_solver_switch():
    klu = modulator.with_solver(deck(), "klu")
    sparse = modulator.with_solver(deck(), "sparse")
    assert re.search(r"(?m)^\.option\s.*\bklu$", klu)
    assert not any(re.search(r"(?i)\bklu\b", line) for line in sparse.splitlines() if line.startswith(".option"))
    assert re.search(r"(?m)^\.option reltol=1e-3 xtrtol=7 method=gear gminfactor=3$", sparse)
    assert modulator.with_gmin_factor(sparse, 2).count("gminfactor=2") == 1


@pytest.mark.parametrize("change", [lambda t: t.replace(" klu", ""),
                                    lambda t: t + "\n.option klu\n"])
def test_deck_without_one_klu_option_fails(change):
    with pytest.raises(codes.CodeError):
        modulator.with_solver(change(deck()), "sparse")


def test_unknown_solver_fails():
    with pytest.raises(codes.CodeError):
        modulator.with_solver(deck(), "nosolver")


def test_gmin_stepping_that_completes_is_taken():
    assert modulator.operating_point_found(SOLVED)


@pytest.mark.parametrize("log", [
    SOLVED.replace("completed", "failed") + "Note: Starting source stepping\n",
    "Warning: Dynamic gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    "Initial Transient Solution\n",
    "Error: Transient op failed, timestep too small\n",
    "",
    "garbled \x00 text",
])
def test_other_paths_are_refused(log):
    assert not modulator.operating_point_found(log)


def test_assembled_deck_keeps_the_clock_period_and_count():
    for name in ("tclk", "clocks"):
        assert modulator.parameter(deck(), name) == modulator.parameter(modulator.DECK.read_text(), name)
