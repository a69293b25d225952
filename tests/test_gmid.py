import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402


def curve(length=0.5, vds=0.3):
    # gm/ID falls linearly from 25 at VGS 0.2 V to 5 at 0.6 V, with current per um rising as VGS
    rows = []
    for k in range(5):
        vgs = 0.2 + 0.1 * k
        rows.append({"l_um": length, "vds": vds, "vgs": vgs, "id_per_um": vgs * 1e-5, "gm_id": 25 - 50 * (vgs - 0.2),
                     "gm_gds": 20.0, "ft_ghz": 10 * vgs, "vdsat": vgs / 2, "vth": 0.3})
    return rows


def test_lookup_interpolates_on_the_falling_side():
    row = gmid.lookup(curve() + curve(length=1.0), 0.5, 0.3, 10)
    assert row["vgs"] == pytest.approx(0.5)
    assert row["id_per_um"] == pytest.approx(5e-6)


def test_lookup_picks_the_right_length_in_both_orders():
    other = [dict(r, id_per_um=2 * r["id_per_um"]) for r in curve(length=1.0)]
    assert gmid.lookup(curve() + other, 1.0, 0.3, 15)["id_per_um"] == pytest.approx(8e-6)
    assert gmid.lookup(other + curve(), 0.5, 0.3, 15)["id_per_um"] == pytest.approx(4e-6)


def test_lookup_outside_the_table_fails():
    with pytest.raises(ValueError):
        gmid.lookup(curve(), 0.5, 0.3, 40)
    with pytest.raises(KeyError):
        gmid.lookup(curve(), 2.0, 0.3, 10)


def test_empty_or_garbled_table_fails(tmp_path):
    (tmp_path / "nmos_tt.csv").write_text("l_um,vds,vgs\n")
    with pytest.raises(RuntimeError):
        gmid.load(tmp_path, "nmos", "tt")
    (tmp_path / "nmos_tt.csv").write_text("l_um,vds,vgs\n0.5,x,0.3\n")
    with pytest.raises(ValueError):
        gmid.load(tmp_path, "nmos", "tt")
