#!/usr/bin/env python3
import argparse
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# CORNERS (process, resistor and capacitor section, supply, temperature)
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, -20),
    "ss_hot": ("ss", "wcs", 1.08, 85),
    "ff_cold": ("ff", "bcs", 1.32, -20),
}

OVERDRIVES_MV = [1, 2, 5, 10, 20, 43]
PERIOD = 3.90625e-9
FAR_MV = 50  # the input before each step, on the other side of the trip point
THRESHOLD = 0.3 * 3 / 7  # comparator 7
LOAD_FF = 8  # DAC cell driver, logic buffer and wire on d and db


def header(corner):
    process, passive, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option method=gear reltol=1e-4",
        f".include {ROOT}/circuit/dhalo_comparator.spice",
        f".include {ROOT}/circuit/dhalo_clock.spice",
    ]


def trip_deck(corner):
    """Preamplifier balance point with the clock low, which the overdrives are taken from."""
    lines = [f"comparator trip {corner}"] + header(corner) + bench_common() + [
        "vclk clk 0 0",
        "vdiff diff 0 0",
        ".control",
        f"dc vdiff {THRESHOLD - 0.06} {THRESHOLD + 0.06} 0.0001",
        "let balance = v(xdut.amp_p) - v(xdut.amp_n)",
        "wrdata trip.txt balance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench_common():
    # I_ref is vref over an rppd resistor, as in the bias, so the preamplifier drop tracks the
    # resistor corner. The 80 fF on clkq stands in for six more clock pins and the clock wire.
    return [
        "vdd vdd 0 {vdd}",
        "eref reftop 0 vrefsrc 0 1",
        "vrefs vrefsrc 0 0.5",
        "vsense reftop refmid 0",
        "xrref refmid 0 0 rppd w=2u l=121u",
        "fref vdd vbn vsense 1",
        "xdiode vbn vbn 0 0 sg13_lv_nmos w=12u l=1u ng=6",
        "einp inps 0 vol='0.75 + v(diff)/2'",
        "einn inns 0 vol='0.75 - v(diff)/2'",
        "rinp inps inp 50",
        "rinn inns inn 50",
        f"vrefp refp 0 {0.75 + THRESHOLD / 2}",
        f"vrefn refn 0 {0.75 - THRESHOLD / 2}",
        "vrefc refc 0 0.75",
        "vcal cal 0 0",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "xdut vdd 0 inp inn refp refn refc cal clkq vbn low high high high d db dhalo_comparator",
        "xcwq clkq 0 cparasitic c=80f",
        f"cd d 0 {LOAD_FF}f",
        f"cdb db 0 {LOAD_FF}f",
    ]


def tests():
    """Each test takes two edges: a far decision, then the measured one at the overdrive."""
    return [(sign, overdrive) for overdrive in OVERDRIVES_MV for sign in (1, -1)]


def edge_values(trip):
    """Input for each clock edge j, at (j + 0.5) periods, applied from j periods on."""
    values = []
    for sign, overdrive in tests():
        values += [trip - sign * FAR_MV * 1e-3, trip + sign * overdrive * 1e-3]
    return values


def delay_deck(corner, trip):
    values = edge_values(trip)
    points = [(0.0, values[0])]
    for j, value in enumerate(values):
        if j > 0:
            points.append((j * PERIOD + 25e-12, value))
        points.append(((j + 1) * PERIOD - 25e-12, value))
    pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    stop = (len(values) + 0.5) * PERIOD
    lines = [f"comparator delay {corner}"] + header(corner) + bench_common() + [
        f"vclks clks 0 pulse(0 {{vdd}} {PERIOD / 2 - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "rclk clks clk 50",
        "xclock vdd 0 clk clkq dhalo_clock",
        f"vdiff diff 0 pwl({pwl})",
        f".tran 20p {stop:.6e}",
        ".control",
        "run",
        "wrdata delay.txt v(clk) v(clkq) v(xdut.set_b) v(xdut.reset_b) v(d) v(db) v(xdut.reset_gate)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_deck(corner):
    """The clock buffer with its seven comparators, inputs held, for three periods."""
    loads = []
    for k in range(6):
        loads += [
            f"xload{k} vdd 0 inp inn refp refn refc cal clkq vbn low high high high d{k} db{k} dhalo_comparator",
            f"cload{k} d{k} 0 {LOAD_FF}f",
            f"cloadb{k} db{k} 0 {LOAD_FF}f",
        ]
    lines = [f"clock buffer {corner}"] + header(corner) + bench_common() + loads + [
        f"vclks clks 0 pulse(0 {{vdd}} {PERIOD / 2 - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "rclk clks clk 50",
        "xclock vdd 0 clk clkq dhalo_clock",
        f"vdiff diff 0 {THRESHOLD}",
        f".tran 20p {3 * PERIOD:.6e}",
        ".control",
        "run",
        "wrdata clock.txt v(clk) v(clkq)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text, output):
    (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / output).exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {folder / name}")
    return np.loadtxt(folder / output, ndmin=2)


def crossing(time, signal, level, start, rising):
    """First time after start at which signal crosses level in the given direction."""
    mask = time >= start
    t, s = time[mask], signal[mask]
    above = s > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(index) == 0:
        raise RuntimeError(f"no crossing after {start:.4g} s")
    i = index[0]
    return t[i] + (level - s[i]) * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def crossings_up(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def measure(corner, folder):
    vdd = CORNERS[corner][2]
    sweep = ngspice(folder, "trip.sp", trip_deck(corner), "trip.txt")
    trip = float(np.interp(0.0, sweep[:, 1], sweep[:, 0]))
    clock = ngspice(folder, "clock.sp", clock_deck(corner), "clock.txt")
    buffer_delay = [crossing(clock[:, 0], clock[:, 3], vdd / 2, edge, rising=True) - edge
                    for edge in crossings_up(clock[:, 0], clock[:, 1], vdd / 2)[1:]]
    data = ngspice(folder, "delay.sp", delay_deck(corner, trip), "delay.txt")
    time = data[:, 0]
    clk, clkq, set_b, reset_b, d, db, reset_gate = (data[:, 2 * k + 1] for k in range(7))
    half = vdd / 2
    rows = []
    for i, (sign, overdrive) in enumerate(tests()):
        edge = crossing(time, clk, half, (2 * i + 1 + 0.25) * PERIOD, rising=True)
        local = crossing(time, clkq, half, edge - 0.1 * PERIOD, rising=True)
        latch_node = set_b if sign > 0 else reset_b
        latch = crossing(time, latch_node, half, local, rising=False)
        first, second = (d, db) if sign > 0 else (db, d)
        out_first = crossing(time, first, half, local, rising=True)
        out_second = crossing(time, second, half, local, rising=False)
        output = max(out_first, out_second)
        reset = crossing(time, reset_gate, half, local, rising=False)
        rows.append({
            "corner": corner,
            "overdrive_mv": sign * overdrive,
            "trip_mv": round((trip - THRESHOLD) * 1e3, 3),
            "clock_buffer_ps": round(max(buffer_delay) * 1e12, 1),
            "latch_ps": round((latch - local) * 1e12, 1),
            "preamp_reset_ps": round((reset - local) * 1e12, 1),
            "sr_latch_ps": round((output - latch) * 1e12, 1),
            "clock_to_output_ps": round((output - local + max(buffer_delay)) * 1e12, 1),
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator delay against overdrive at every corner")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    rows = []
    for corner in args.corners:
        folder = args.out / "delay" / corner
        folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        shutil.copy(kit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("set num_threads=1\n")
        rows += measure(corner, folder)
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "comparator_delay.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {args.out / 'comparator_delay.csv'} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
