#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import codes  # noqa: E402
import modulator  # noqa: E402
from model import loop  # noqa: E402

MEASURED = 512
AMPLITUDE = codes.FULL_SCALE * 10 ** (-3 / 20)  # V, peak differential, -3 dBFS
# The modulator bench's 1e-3 settles a DC mean but not the spectrum of a tone: over eight phases of
# 2.5 MHz at ss_cold one record moved by up to 7 dB and the mean by 1.8 dB against 3e-4.
TOLERANCE = "3e-4"


def with_tone(text, amplitude, frequency, clocks, phase_deg=0.0):
    """The modulator deck with a differential sine about vcm in place of its DC input, run for clocks
    clocks. amplitude is the peak differential voltage; phase_deg is the sine's phase at time 0."""
    if not math.isfinite(phase_deg):
        raise codes.CodeError(f"the tone's phase is not a number: {phase_deg}")
    for name, sign in (("vinp", 1), ("vinn", -1)):
        source = f"sin(0 {sign * amplitude / 2:.9g} {frequency:.9g} 0 0 {phase_deg:.9g})"
        text, found = re.subn(rf"(?im)^({name}\s+\S+\s+cmsrc)\s+\{{-?vin/2\}}[ \t]*$",
                              lambda match: f"{match[1]} {source}", text)
        if found != 1:
            raise codes.CodeError(f"the deck has no single DC input source {name}")
    text, found = re.subn(r"(?im)^\.param\s+clocks=\S+[ \t]*$", f".param clocks={clocks}", text)
    if found != 1:
        raise codes.CodeError("the deck sets clocks on no single .param line")
    return text


def deck(header, netlist, vdd, vref, frequency, phase_deg=0.0, tolerance=None):
    """The modulator deck with the tone, and the trim and settling clocks of the modulator bench ahead
    of the MEASURED codes at TOLERANCE. A phase or another tolerance is for comparison runs only."""
    text = modulator.deck_text(header, netlist, {"vdd": vdd, "vref": vref}, tolerance or TOLERANCE)
    clocks = round(modulator.parameter(text, "clocks")) - modulator.MEASURED + MEASURED
    return with_tone(text, AMPLITUDE, frequency, clocks, phase_deg)


def measure(folder, text, log, vdd, cycles):
    """Trim codes and sndr_db of a finished run; the measured codes go to ones.txt."""
    time, waves, instants, trims = modulator.trimmed_run(folder, text, log, vdd, MEASURED)
    count = codes.ones(codes.sample(time, waves[:, :7], instants), vdd)
    numpy.savetxt(folder / "ones.txt", count, fmt="%d")
    return codes.trim_codes(trims, vdd), codes.sndr_db(loop.levels_of(count), cycles)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if "SIGNOFF_TONE_MHZ" not in os.environ:
        sys.exit("no tone frequency: run with --at tone_mhz=F")
    frequency = float(os.environ["SIGNOFF_TONE_MHZ"]) * 1e6
    cycles = codes.coherent_bin(frequency, MEASURED)
    phase_deg = float(os.environ.get("SIGNOFF_PHASE_DEG", "0"))
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                float(os.environ.get("SIGNOFF_VREF", "0.5")), frequency, phase_deg,
                os.environ.get("SIGNOFF_RELTOL"))

    log = modulator.simulate(folder, text)
    trims, sndr = measure(folder, text, log, vdd, cycles)
    for number, code in enumerate(trims, start=1):
        print(f"trim{number} = {code}")
    print(f"tone_mhz = {frequency / 1e6:.4f}")
    print(f"phase_deg = {phase_deg:g}")
    print(f"tone_bin = {cycles}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    main()
