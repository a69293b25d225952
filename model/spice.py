import math
import re
import resource
import subprocess

TROUBLE = re.compile(r"(?im)^.*(\berror\b|failed!|timestep too small|not available|aborted).*$")


class BlockError(Exception):
    pass


def check_log(log, name):
    lines = [match.group(0).strip() for match in TROUBLE.finditer(log)]
    if lines:
        raise BlockError(f"{name}: ngspice reported {lines[:3]}")


def run_deck(folder, name, text):
    """Run one deck in folder; returns its log and the CPU seconds that ngspice took."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"cannot start ngspice: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise BlockError(f"{name}: ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    check_log(log, name)
    return log, seconds


def printed(log, name):
    """The one value that ngspice printed as 'name = value'."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise BlockError(f"{len(values)} values printed for {name}")
    try:
        value = float(values[0])
    except ValueError as error:
        raise BlockError(f"{name} = {values[0]} is no number") from error
    if not math.isfinite(value):
        raise BlockError(f"{name} is {value}")
    return value
