import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "rppd_noise.sp"
BOLTZMANN = 1.380649e-23


def test_rppd_gives_4ktr_in_noise(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert shutil.which("ngspice"), "ngspice is missing"
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    models = kit / "models"
    deck = CASE.read_text().replace(".param", f".lib {models}/cornerRES.lib res_typ\n.temp 27\n.param", 1)
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(tmp_path)})
    resistance = float(re.search(r"resistance = ([-+0-9.e]+)", done.stdout)[1])
    density = float(re.search(r"onoise_spectrum = ([-+0-9.e]+)", done.stdout)[1])
    assert 7e3 < resistance < 9e3
    expected = (4 * BOLTZMANN * 300.15 * resistance) ** 0.5
    assert density == pytest.approx(expected, rel=0.02)
