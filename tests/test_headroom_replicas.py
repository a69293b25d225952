import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"(?m)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)")


def devices(text):
    return {match[1]: (match[6], match[7], match[8], match[9]) for match in DEVICE.finditer(text)}


SCHEMATIC = devices((ROOT / "circuit" / "dhalo_comparator.spice").read_text())
REPLICAS = {name[2:]: size for name, size in devices((ROOT / "benches" / "headroom_core.sp").read_text()).items()
            if name.startswith("xrx")}


def test_every_replica_is_named_after_a_comparator_device():
    assert REPLICAS, "headroom_core.sp holds no replica"
    assert set(REPLICAS) <= set(SCHEMATIC)


@pytest.mark.parametrize("name", sorted(REPLICAS))
def test_replica_has_the_schematic_size(name):
    # model, width, length and fingers must follow dhalo_comparator.spice when it is resized
    assert REPLICAS[name] == SCHEMATIC[name]


def test_a_resized_device_is_caught():
    text = (ROOT / "circuit" / "dhalo_comparator.spice").read_text()
    resized = devices(re.sub(r"(?m)^(xtb .* )w=24u l=1u ng=12", r"\1w=12u l=1u ng=6", text))
    assert resized["xtb"] != SCHEMATIC["xtb"]
    assert REPLICAS["xtb"] != resized["xtb"]
