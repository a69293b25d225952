import math
import os
import sys
from pathlib import Path

import numpy as np


class LoopError(Exception):
    pass


def read_complex(path, count):
    """Frequency and `count` complex columns from an ngspice wrdata file (single scale, with names)."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path} can't be read: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 1 + 2 * count:
        raise LoopError(f"{path} has {data.shape} values, expected rows of {1 + 2 * count}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds non-finite values")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path} has no rising frequency scale")
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]
    return frequency, columns


def double_injection(va, vb, ia, ib):
    """Middlebrook's loop gain from a voltage run (driver side va, load side vb) and a current run
    (ia out of the driver, ib into the load)."""
    tv = -va / vb
    ti = -ia / ib
    return (tv * ti - 1) / (tv + ti + 2)


def crossing(frequency, loop):
    """Unity-gain frequency (the highest downward crossing of |T| = 1) and the phase margin, the worst
    over every downward crossing.

    The integrator's loop gain also rises through 1 at low frequency with its phase near +90 deg. An
    upward crossing says nothing about stability, so only downward ones are taken."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    falling = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(falling) == 0:
        if np.all(magnitude < 0):
            raise LoopError("the loop gain never reaches 1")
        raise LoopError("the loop gain is still above 1 at the highest frequency")
    found = []
    for k in falling:
        t = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = math.log10(frequency[k]) + t * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        at_crossing = phase[k] + t * (phase[k + 1] - phase[k])
        found.append((10 ** log_f, math.degrees(math.remainder(at_crossing + math.pi, 2 * math.pi))))
    return found[-1][0], min(margin for _, margin in found)


def analyse(folder):
    folder = Path(folder)
    frequency, (va, vb) = read_complex(folder / "loop_dm_v.txt", 2)
    frequency_i, (ia, ib) = read_complex(folder / "loop_dm_i.txt", 2)
    frequency_g, (vout, vsum) = read_complex(folder / "loop_gain.txt", 2)
    frequency_r, (vocm_ref, vctl_ref) = read_complex(folder / "loop_cm_ref.txt", 2)
    frequency_c, (vocm_inj, vctl_inj) = read_complex(folder / "loop_cm_inj.txt", 2)
    for other in (frequency_i, frequency_g, frequency_r, frequency_c):
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise LoopError("the runs do not share one frequency scale")

    loop = double_injection(va, vb, ia, ib)
    ugf, margin = crossing(frequency, loop)

    gain = abs(vout[0] / vsum[0])

    # The CMFB loop has no wire outside the OTA to break. It is cut at the gates that the CMFB drives
    # (vctl): the reference run gives the forward part vocm/vctl and the injection run the return part.
    cm_loop = -(vctl_inj / vocm_inj) * (vocm_ref / vctl_ref)
    cm_ugf, cm_margin = crossing(frequency, cm_loop)

    return {
        "gain_db": 20 * math.log10(gain),
        "ugf_mhz": ugf / 1e6,
        "pm_deg": margin,
        "cm_ugf_mhz": cm_ugf / 1e6,
        "cm_pm_deg": cm_margin,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = analyse(folder)
    except LoopError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
