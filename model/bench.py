#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, figures, loop, ota  # noqa: E402

TONE_DBFS = -3
TONE_HZ = 2e6
CLOCKS = 2 ** 16
FULL_SCALE_Q = 0.225  # V, unit of the printed peak

BlockErrors = (blocks.BlockError, ota.BlockError, loop.LoopError)

# The DC mean takes no latency, preamplifier or noise deck, to stay within a minute of CPU time. The
# delay and the pole move a DC mean by under 0.1 % of FS over their corner spread (tests), so they
# take their typical values. The transistors' transient has no device noise, so neither has the model.
DC_DYNAMICS = {"latency_overdrive_mv": [1, 43], "latency_up_ns": [0.43, 0.43], "latency_down_ns": [0.43, 0.43],
               "preamp_tau_ns": 0.19, "noise_nv": 0.0}


def measure(folder, header, netlist, dc_only=False):
    """Every block figure of the model at the corner and sample that header and netlist set."""
    found = {}
    for name, block in (("ota", ota), ("blocks", blocks)):
        work = Path(folder) / name
        work.mkdir(parents=True, exist_ok=True)
        found.update(block.measure(work, header, netlist, dc_only=True) if dc_only and block is blocks
                     else block.measure(work, header, netlist))
    if dc_only:
        found.update(DC_DYNAMICS)
    return found


def dc_mean(folder, header, netlist, vdd, vin, clocks=2 ** 14):
    """The model's mean number of ones over clocks codes for a DC input, at the header's corner."""
    model = figures.loop_from(measure(folder, header, netlist, dc_only=True), vdd)
    return loop.mean_ones(model, vin, clocks)


def printed(found):
    lines = []
    for name, value in sorted(found.items()):
        if isinstance(value, (list, tuple)):
            lines += [f"{name}_{k} = {v:.6g}" for k, v in enumerate(value, start=1)]
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        found = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        model = figures.loop_from(found, vdd)
        cycles = loop.coherent_cycles(TONE_HZ, CLOCKS)
        codes, peaks, _ = loop.run(model, loop.tone(TONE_DBFS, cycles, CLOCKS), seed=seed)
        sndr = loop.sndr_db(loop.levels_of(codes), cycles)
    except BlockErrors as error:
        sys.exit(f"model: {error}")

    # kept for the datasheet plots
    (folder / "figures.json").write_text(json.dumps({"vdd": vdd, "seed": seed, **found}, indent=1))
    numpy.savetxt(folder / "codes.txt", codes, fmt="%d")

    print("\n".join(printed(found)))
    for number, offset in enumerate(model.offsets, start=1):
        print(f"residual_offset_mv_{number} = {offset * 1e3:.4g}")
    print(f"full_scale_mv = {figures.full_scale(model) * 1e3:.2f}")
    print(f"peak_fsq = {peaks[200:].max() / FULL_SCALE_Q:.3f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    main()
