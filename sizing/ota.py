#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# DEVICE CHOICES (instance, device, L um, VDS, gm/ID, drain current uA at tt)
OTA1 = [
    ("xmb0", "nmos", 0.5, 0.3, 16, 31.25),
    ("xmt", "nmos", 0.5, 0.3, 16, 375),
    ("xm1", "nmos", 0.5, 0.3, 16, 175),
    ("xm3", "pmos", 1.0, 0.5, 8, 113),
    ("xm3c", "pmos", 0.25, 0.5, 11, 50),
    ("xmx1", "pmos", 0.25, 0.5, 10, 10),
    ("xm5", "pmos", 0.25, 0.5, 10, 540),
    ("xm7", "nmos", 0.5, 0.3, 16, 540),
    ("xm7c", "nmos", 0.25, 0.5, 12, 540),
    ("xma", "nmos", 0.5, 0.3, 18, 22),
    ("xme", "pmos", 0.25, 0.5, 11, 44),
]

OTA2 = [
    ("xmb0", "nmos", 0.5, 0.3, 16, 31.25),
    ("xmt", "nmos", 0.5, 0.3, 16, 312),
    ("xm1", "nmos", 0.35, 0.3, 16, 140),
    ("xm3", "pmos", 0.5, 0.5, 10, 88),
    ("xm3c", "pmos", 0.25, 0.5, 15, 41),
    ("xmx1", "pmos", 0.13, 0.5, 10, 11),
    ("xm5", "pmos", 0.13, 0.5, 10, 580),
    ("xm7", "nmos", 0.5, 0.3, 16, 580),
    ("xm7c", "nmos", 0.25, 0.5, 12, 580),
    ("xma", "nmos", 0.5, 0.3, 17, 24),
    ("xme", "pmos", 0.25, 0.5, 15, 48),
]


def netlist_width(cell, instance):
    text = (ROOT / "circuit" / f"{cell}.spice").read_text()
    found = re.search(rf"^{instance}\s.*?\bw=([\d.]+)u", text, re.M)
    if not found:
        raise KeyError(f"{instance} is not in {cell}")
    return float(found[1])


def report(cell, choices, tables):
    print(f"{cell}")
    print(f"{'device':6} {'L':>5} {'gm/ID':>5} {'I uA':>6} {'W table':>8} {'W used':>7} "
          f"{'ft GHz':>6} {'gm/gds':>6} {'VDSAT':>6} {'VGS':>6} {'VDSAT ss':>8} {'VGS ss':>6}")
    for instance, device, length, vds, gm_id, current in choices:
        typical = gmid.lookup(tables[device, "tt"], length, vds, gm_id)
        slow = gmid.lookup(tables[device, "ss_cold"], length, vds, gm_id)
        width = current * 1e-6 / typical["id_per_um"]
        print(f"{instance:6} {length:5.2f} {gm_id:5.1f} {current:6.1f} {width:8.1f} {netlist_width(cell, instance):7.1f} "
              f"{typical['ft_ghz']:6.2f} {typical['gm_gds']:6.1f} {typical['vdsat']:6.3f} {typical['vgs']:6.3f} "
              f"{slow['vdsat']:8.3f} {slow['vgs']:6.3f}")
    print()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default="build/sizing")
    args = parser.parse_args()
    tables = {(device, corner): gmid.load(args.tables, device, corner)
              for device in ("nmos", "pmos") for corner in ("tt", "ss_cold")}
    report("dhalo_ota1", OTA1, tables)
    report("dhalo_ota2", OTA2, tables)


if __name__ == "__main__":
    main()
