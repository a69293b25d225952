#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# CORNERS (process section, supply, temperature)
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss_cold": ("mos_ss", 1.08, -20),
    "ss_hot": ("mos_ss", 1.08, 85),
    "ff_cold": ("mos_ff", 1.32, -20),
}

LENGTHS_UM = [0.13, 0.25, 0.35, 0.5, 1.0, 2.0, 3.0, 5.0, 10.0]
DRAIN_VOLTS = [0.15, 0.3, 0.5]
VGS_STEP = 0.005

# Ten 1 um fingers keep the tables per micron of width at a realistic finger width
WIDTH_UM = 10.0
FINGERS = 10

COLUMNS = ["l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth"]
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth"]


def deck(corner):
    section, vdd, temp = CORNERS[corner]
    lines = [
        f"gm/ID sweep {corner}",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0.3",
        "eg gp 0 g 0 -1",
        "ed dp 0 d 0 -1",
    ]
    for i, length in enumerate(LENGTHS_UM):
        lines.append(f"xn{i} d g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u ng={FINGERS}")
        lines.append(f"xp{i} dp gp 0 0 sg13_lv_pmos w={WIDTH_UM}u l={length}u ng={FINGERS}")
    saves = []
    for i in range(len(LENGTHS_UM)):
        for kind in ("n", "p"):
            saves += [f"@n.x{kind}{i}.nsg13_lv_{kind}mos[{q}]" for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines.append("save " + " ".join(saves))
    for k, vds in enumerate(DRAIN_VOLTS):
        lines.append(f"alter vd dc = {vds}")
        lines.append(f"dc vg 0 {vdd} {VGS_STEP}")
        lines.append(f"wrdata sweep{k}.txt " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(corner))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / f"sweep{len(DRAIN_VOLTS) - 1}.txt").exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice sweep failed at corner {corner}")


def read_sweep(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows:
        raise RuntimeError(f"{path} holds no data")
    return names, rows


def tables(corner, folder):
    found = {"nmos": [], "pmos": []}
    for k, vds in enumerate(DRAIN_VOLTS):
        names, rows = read_sweep(folder / f"sweep{k}.txt")
        index = {name.lower(): j for j, name in enumerate(names)}
        for row in rows:
            vgs = row[0]
            for i, length in enumerate(LENGTHS_UM):
                for kind in ("n", "p"):
                    value = {q: row[index[f"@n.x{kind}{i}.nsg13_lv_{kind}mos[{q}]"]] for q in QUANTITIES}
                    current = abs(value["ids"])
                    if current < 1e-12:
                        continue
                    # PSP leaves the overlap capacitances out of cgg
                    gm, gds = abs(value["gm"]), abs(value["gds"])
                    cgg = abs(value["cgg"]) + abs(value["cgsol"]) + abs(value["cgdol"])
                    found[f"{kind}mos"].append({
                        "l_um": length,
                        "vds": vds,
                        "vgs": round(vgs, 4),
                        "id_per_um": current / WIDTH_UM,
                        "gm_id": gm / current,
                        "gm_gds": gm / gds if gds > 0 else math.inf,
                        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else 0.0,
                        "vdsat": abs(value["vdss"]),
                        "vth": abs(value["vth"]),
                    })
    return found


def write(out, corner, found):
    for device, rows in found.items():
        path = out / f"{device}_{corner}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})


def load(out, device, corner):
    path = Path(out, f"{device}_{corner}.csv")
    with open(path) as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise RuntimeError(f"{path} is empty")
    return rows


def lookup(rows, length_um, vds, gm_id):
    """The table row at one length and drain voltage, interpolated to a gm/ID in strong to weak inversion."""
    curve = [r for r in rows if abs(r["l_um"] - length_um) < 1e-9 and abs(r["vds"] - vds) < 1e-9]
    if not curve:
        raise KeyError(f"no curve at L {length_um} um, VDS {vds} V")
    curve.sort(key=lambda r: r["vgs"])
    peak = max(range(len(curve)), key=lambda j: curve[j]["gm_id"])
    falling = curve[peak:]
    for a, b in zip(falling, falling[1:]):
        if b["gm_id"] <= gm_id <= a["gm_id"]:
            t = (a["gm_id"] - gm_id) / (a["gm_id"] - b["gm_id"])
            return {key: a[key] + t * (b[key] - a[key]) for key in COLUMNS}
    raise ValueError(f"gm/ID {gm_id} lies outside {falling[-1]['gm_id']:.2f} to {falling[0]['gm_id']:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for corner in args.corner or list(CORNERS):
        with tempfile.TemporaryDirectory(dir=out) as scratch:
            run(corner, Path(scratch))
            found = tables(corner, Path(scratch))
        write(out, corner, found)
        print(f"{corner}: {len(found['nmos'])} nmos rows, {len(found['pmos'])} pmos rows")


if __name__ == "__main__":
    main()
