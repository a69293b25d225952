#!/usr/bin/env python3
"""Phase margin of the reference loop from its closed-loop response to vref."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_post  # noqa: E402


def analyse(folder):
    frequency, (output, reference) = loop_post.read_complex(Path(folder) / "bias_loop.txt", 2)
    # rref follows vref with unity feedback, so the closed loop is T/(1 + T).
    closed = output / reference
    ugf, margin = loop_post.crossing(frequency, closed / (1 - closed))
    return {"ugf_mhz": ugf / 1e6, "pm_deg": margin}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("bias_post: SIGNOFF_DIR is not set")
    try:
        figures = analyse(folder)
    except loop_post.LoopError as error:
        sys.exit(f"bias_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
