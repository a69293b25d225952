#!/usr/bin/env python3
"""Whole modulator at one corner and DC input: trim, settle, then 128 measured codes."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import codes  # noqa: E402
from model import bench as model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "modulator.sp"
MEASURED = 128
SETTLING = 16

# Dynamic gmin stepping fails on a few corner and input cases for any one step factor, a different
# few for each, so a 0.5 ns probe of the same deck finds a factor that converges before the run.
# KLU solves the run faster but found the operating point less often than Sparse, so Sparse is
# probed after KLU has failed at every factor.
GMIN_FACTORS = (3, 2, 1.5)
SOLVERS = ("klu", "sparse")
PROBE_STOP = "0.5n"


def deck_text(header, netlist, params, tolerance=None):
    lines = DECK.read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        # ngspice expands no $ROOT, and a d_cosim library that fails to load leaves the logic at 0,
        # so the project's files are pasted in with the root written out.
        body.append((DECK.parent / match[1]).read_text().replace("$ROOT", str(ROOT)) if match else line)
    if tolerance:
        options = [k for k, line in enumerate(body) if re.match(r"(?i)\.option\s.*\breltol=", line)]
        if len(options) != 1:
            raise codes.CodeError("the deck sets reltol on no single .option line")
        body[options[0]] = re.sub(r"\breltol=\S+", f"reltol={tolerance}", body[options[0]])
    given = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, *given, ".end", ""])


def with_gmin_factor(text, factor, stop=None):
    """The deck with gmin falling by factor at each step, and its transient cut at stop if given."""
    options = re.findall(r"(?im)^\.option\s.*\bgminfactor=\S+", text)
    if len(options) != 1:
        raise codes.CodeError("the deck sets gminfactor on no single .option line")
    text = re.sub(r"(?im)^(\.option\s.*\bgminfactor=)\S+", rf"\g<1>{factor}", text)
    if stop:
        text, count = re.subn(r"(?im)^(\.tran\s+\S+\s+)\S+", rf"\g<1>{stop}", text)
        if count != 1:
            raise codes.CodeError("the deck has no single .tran line")
    return text


def with_solver(text, solver):
    """The deck on KLU as written, or on Sparse with klu taken off its .option line."""
    options = re.findall(r"(?im)^\.option\s.*\bklu\b", text)
    if len(options) != 1:
        raise codes.CodeError("the deck sets klu on no single .option line")
    if solver == "klu":
        return text
    if solver != "sparse":
        raise codes.CodeError(f"unknown solver {solver}")
    return re.sub(r"(?im)^(\.option\s.*?)\s+klu\b", r"\1", text)


def operating_point_found(log):
    """True when ngspice solved the operating point by Newton or gmin stepping alone."""
    if "Initial Transient Solution" not in log:
        return False
    return not re.search(r"(?i)source stepping|transient op|timestep too small|could not be simulated", log)


def parameter(text, name):
    match = re.search(rf"(?m)^\.param\s+.*\b{name}\s*=\s*([0-9.eE+-]+[a-z]*)", text)
    if not match:
        raise codes.CodeError(f"the deck sets no {name}")
    value = match[1].lower()
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(value[-1], 1)
    return float(value.rstrip("npu")) * scale


def measured(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise codes.CodeError(f"ngspice printed no {name}")
    return float(match[1])


def simulate(folder, text):
    """Runs the deck in folder on the first solver and gmin factor whose probe finds the operating
    point, and prints both; returns the log of the run."""
    trials = [(solver, factor) for solver in SOLVERS for factor in GMIN_FACTORS]
    for solver, factor in trials:
        probe = folder / f"probe_{solver}_gmin_{factor}"
        probe.mkdir(exist_ok=True)
        (probe / "modulator.sp").write_text(with_gmin_factor(with_solver(text, solver), factor, PROBE_STOP))
        done = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=probe, capture_output=True, text=True)
        (probe / "ngspice.log").write_text(done.stdout + done.stderr)
        if operating_point_found(done.stdout + done.stderr):
            break
    else:
        sys.exit(f"no gmin factor of {GMIN_FACTORS} found the operating point with either solver; "
                 f"see {folder}/probe_*")
    print(f"gmin_factor = {factor}")
    print(f"klu = {int(solver == 'klu')}")
    text = with_gmin_factor(with_solver(text, solver), factor)
    (folder / "modulator.sp").write_text(text)

    done = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = re.findall(r"(?im)^.*(error|timestep too small|aborted|failed to load|source stepping).*$", log)
    if done.returncode or trouble:
        sys.exit(f"ngspice failed (exit {done.returncode}): {trouble[:2]}; see {folder}/ngspice.log")
    return log


def trimmed_run(folder, text, log, vdd, count):
    """Time, waveforms (d1 to d7, done, quantizer input), the count sampling instants of the measured
    codes and the last row of trim bits of a finished run. A run that starts outside hold or whose
    trim leaves fewer than SETTLING codes before the measured ones is refused."""
    period = parameter(text, "tclk")
    clocks = parameter(text, "clocks")
    time, waves = codes.read_waveforms(folder / "codes.txt", 9)
    _, start = codes.read_waveforms(folder / "start.txt", 9)
    _, trims = codes.read_waveforms(folder / "trims.txt", 28)
    if time[0] != 0:
        sys.exit("the waveforms do not begin at the operating point")
    codes.check_start(waves[0, :7], start[0, :7], start[0, 7:], vdd)

    end = clocks * period
    instants = codes.sampling_instants(period / 2, period, count, end)
    trimmed_at = measured(log, "tdone")
    if trimmed_at > instants[0] - SETTLING * period:
        sys.exit(f"trim ended at {trimmed_at * 1e9:.1f} ns, too late for {SETTLING} settling codes")
    return time, waves, instants, trims[-1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vin = float(os.environ.get("SIGNOFF_VIN", "0"))
    params = {"vdd": vdd, "vin": vin, "vref": float(os.environ.get("SIGNOFF_VREF", "0.5"))}

    # Comparison runs only: another latch state at the start, or a tighter tolerance
    if "SIGNOFF_START_ONES" in os.environ:
        params["start_ones"] = int(float(os.environ["SIGNOFF_START_ONES"]))
    tolerance = os.environ.get("SIGNOFF_RELTOL")
    text = deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params, tolerance)

    log = simulate(folder, text)
    time, waves, instants, trims = trimmed_run(folder, text, log, vdd, MEASURED)
    period = parameter(text, "tclk")
    count = codes.ones(codes.sample(time, waves[:, :7], instants), vdd)
    numpy.savetxt(folder / "ones.txt", count, fmt="%d")

    for number, code in enumerate(codes.trim_codes(trims, vdd), start=1):
        print(f"trim{number} = {code}")
    print(f"code_mean = {count.mean():.4f}")
    print(f"dc_error_pct = {codes.dc_error_pct(count, vin):.4f}")
    print(f"quantizer_peak_fsq = {codes.peak_fsq(time, waves[:, 8], instants[0] - 0.75 * period, instants[-1]):.4f}")
    print(f"power_mw = {abs(measured(log, 'idd')) * vdd * 1e3:.4f}")

    # the model at the same corner and input
    try:
        model_ones = model_bench.dc_mean(folder / "model", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                         vdd, vin)
    except model_bench.BlockErrors as error:
        sys.exit(f"model: {error}")
    print(f"model_code_mean = {model_ones:.4f}")
    print(f"agreement_pct = {codes.agreement_pct(count.mean(), model_ones):.4f}")


if __name__ == "__main__":
    main()
