#!/usr/bin/env python3
"""Smallest saturation margin, VDS - VDSAT, over the devices the headroom deck lists."""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\w+)_(vds|vdsat)\s*=\s*([-+0-9.eE]+)$")


class HeadroomError(Exception):
    pass


def read(path):
    """VDS and VDSAT by device name from the deck's file, each given exactly once."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise HeadroomError(f"{path.name} line {number} is not 'device_vds = number': {line.strip()!r}")
        device, kind, value = match[1], match[2], float(match[3])
        if (device, kind) in figures:
            raise HeadroomError(f"{device} has two {kind} lines")
        figures[device, kind] = value
    return figures


def margins(figures):
    devices = sorted({device for device, _ in figures})
    if not devices:
        raise HeadroomError("no device was listed")
    result = {}
    for device in devices:
        if (device, "vds") not in figures or (device, "vdsat") not in figures:
            raise HeadroomError(f"{device} lacks its vds or its vdsat")
        result[device] = figures[device, "vds"] - figures[device, "vdsat"]
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "headroom.txt")
    try:
        result = margins(read(path))
    except HeadroomError as error:
        sys.exit(f"headroom_post: {error}")
    tightest = min(result, key=result.get)
    print(f"margin_mv = {result[tightest] * 1e3:.1f}")
    print(f"tightest: {tightest}")
    print(f"devices: {len(result)}")


if __name__ == "__main__":
    main(sys.argv)
