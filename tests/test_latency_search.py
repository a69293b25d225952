import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from post_scripts import figures
from post_scripts import run as run_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "latency.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

RESOLUTION_MV = 2 * 32 / 2**10        # window of +-32 mV over 10 decisions
OVERDRIVES = (1, 10, 43)
CORNER_LIBRARIES = ["cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
                    "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt"]
PROJECT_CELLS = {"dhalo_quantizer", "dhalo_integrator1", "dhalo_integrator2"}


# DECK

def deck_text(comparator, params):
    """The bench as signoff writes it at tt, with stand-ins for every project cell."""
    options = tomllib.loads((ROOT / "signoff" / "dhalo.toml").read_text())["spice"]["options"]
    models = KIT / "models"
    header = [f".lib {models}/{line}" for line in CORNER_LIBRARIES]
    header += [f".include {models}/sg13g2_bondpad.lib", f".option seed=1 {options}", ".temp 27",
               ".param vdd=1.2", ".param vref=0.5"]
    header += [f".param {name}={value}" for name, value in params.items()]
    header += [f".include {CASES / 'latency_standins.spice'}", f".include {CASES / comparator}"]

    lines = DECK.read_text().splitlines()
    replaced = set()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+\.\./circuit/(\w+)\.spice\s*$", line)
        if match:
            replaced.add(match[1])
        else:
            body.append(line)
    assert replaced == PROJECT_CELLS, f"the deck includes {sorted(replaced)}"
    return "\n".join([lines[0], *header, *body, ""])


def simulate(folder, comparator, params):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spiceinit = KIT / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text(comparator, params))

    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    post = run_post("latency_post.py", folder / "latency.txt")
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_mv) = (\S+)$", done.stdout)}
    return {"returncode": done.returncode, "log": log, "printed": printed,
            "written": (folder / "latency.txt").is_file(), "post": post}


# KNOWN TRIP POINTS

# The latch offset puts the preamplifier zero 2.5 mV nearer zero than the trip point.
KNOWN = {
    "above": {"trip7": 6.2e-3, "zero7": 3.7e-3, "delay7": 0.40e-9},
    "below": {"trip7": -6.2e-3, "zero7": -3.7e-3, "delay7": 0.55e-9},
}


@pytest.fixture(scope="module", params=sorted(KNOWN))
def known(request, tmp_path_factory):
    params = KNOWN[request.param]
    result = simulate(tmp_path_factory.mktemp("latency") / request.param, "latency_comparator.spice", params)
    assert result["returncode"] == 0, result["log"][-2000:]
    assert not re.search(r"(?im)^.*\berror\b", result["log"]), result["log"][-2000:]
    return params, result


def test_trip_point_within_one_step(known):
    params, result = known
    assert result["printed"]["trip_mv"] == pytest.approx(params["trip7"] * 1e3, abs=RESOLUTION_MV)


def test_preamplifier_zero(known):
    params, result = known
    assert result["printed"]["preamp_mv"] == pytest.approx(params["zero7"] * 1e3, abs=1e-3)


def test_delays_match_the_comparator(known):
    params, result = known
    assert result["post"].returncode == 0, result["post"].stderr
    found = figures(result["post"].stdout)
    delay_ns = params["delay7"] * 1e9
    for direction in ("up", "down"):
        for overdrive in OVERDRIVES:
            assert found[f"{direction}{overdrive}_ns"] == pytest.approx(delay_ns, abs=0.005)
    assert found["delay_ns"] == pytest.approx(delay_ns, abs=0.005)
    assert found["skew_ps"] < 1.0


# COMPARATORS THAT IGNORE THE INPUT

@pytest.mark.parametrize("level", ["0", "1.2"], ids=["low", "high"])
def test_stuck_comparator_gives_no_figure(level, tmp_path):
    result = simulate(tmp_path / "stuck", "latency_comparator_stuck.spice", {"level7": level})
    assert "trip_mv" not in result["printed"]
    assert "preamp_mv" not in result["printed"]
    assert "lies outside" in result["log"]
    assert not result["written"]
    assert result["post"].returncode != 0


def test_comparator_toggling_at_every_edge_fails_the_post(tmp_path):
    result = simulate(tmp_path / "toggling", "latency_comparator_toggling.spice", {})
    assert result["post"].returncode != 0
    assert "delay_ns" not in figures(result["post"].stdout)
