import importlib.util
import math
import re
from pathlib import Path

import numpy

from model.spice import BlockError, check_log, printed, run_deck  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
DECKS = Path(__file__).resolve().parent / "decks"

# Instances whose sizes the decks copy (placeholder, cell, kit device)
SIZES = (
    ("xrinp", "dhalo_integrator1", "rppd"),
    ("xc1p", "dhalo_integrator1", "cap_cmim"),
    ("xrgp", "dhalo_integrator1", "rppd"),
    ("xr2p", "dhalo_integrator2", "rppd"),
    ("xc2p", "dhalo_integrator2", "cap_cmim"),
    ("xrzp", "dhalo_integrator2", "rppd"),
    ("xrref1", "dhalo_bias", "rppd"),
    ("xrref2", "dhalo_bias", "rppd"),
    ("xrref3", "dhalo_bias", "rppd"),
)

PASSIVES = ("r_in_ohm", "c1_f", "r_g_ohm", "r2_ohm", "c2_f", "r_z_ohm")
FIGURES = PASSIVES + ("dac_step_ua", "i_ref_ua", "vref_over_r_ref_ua", "thresholds_mv", "raw_offset_mv", "trim_step_mv",
                      "half_lsb_mv", "latency_overdrive_mv", "latency_up_ns", "latency_down_ns", "preamp_tau_ns",
                      "noise_nv")
DC_FIGURES = FIGURES[:13]
DECK_NAMES = ("passives", "dac", "preamp", "noise", "quantizer")
DC_DECK_NAMES = ("passives", "dac", "quantizer")
CELLS = 7
COMPARATORS = 7

# Settings of the quantizer deck's sweep (cal high, trim code)
SETTINGS = {0: (False, 0), 1: (False, 15), 2: (False, 8), 3: (True, 7), 4: (True, 8), 5: (False, 7)}
TRIP_COLUMNS = ["v-sweep", "v(setting)", "input"] + [f"amp{k}" for k in range(1, 8)] + [f"tap{k}" for k in range(1, 8)]
LATENCY_COLUMNS = ["time", "v(clk)", "idac", "step"]
OVERDRIVES_MV = (0.3, 1, 10, 43)


# CIRCUIT FILES

def device_size(path, name, device):
    """The parameters of one instance as its circuit file writes them, e.g. 'w=1u l=30.9u'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    statements = []
    for line in text.splitlines():
        line = line.split("$")[0]
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif not line.startswith("*"):
            statements.append(line)
    found = [line.split() for line in statements if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise BlockError(f"{path}: {len(found)} instances named {name}")
    tokens = found[0]
    sizes = [token for token in tokens[1:] if "=" in token]
    model = [token for token in tokens[1:] if "=" not in token][-1:]
    if model != [device]:
        raise BlockError(f"{path}: {name} is {' '.join(model) or 'no device'}, not {device}")
    names = {token.split("=")[0].lower() for token in sizes}
    if not {"w", "l"} <= names:
        raise BlockError(f"{path}: {name} has no w and l")
    return " ".join(sizes)


def deck_text(template, fields):
    try:
        text = (DECKS / f"{template}.sp").read_text()
    except OSError as error:
        raise BlockError(f"cannot read the {template} deck: {error}") from error
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise BlockError(f"the {template} deck has unfilled fields {left}")
    return text


# PARSERS

def positive(log, name):
    value = printed(log, name)
    if value <= 0:
        raise BlockError(f"{name} = {value} is not positive")
    return value


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as arrays by column name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != columns:
        raise BlockError(f"{path}: expected the columns {columns}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from error
    if len(rows) < 4 or any(len(row) != len(columns) for row in rows):
        raise BlockError(f"{path}: short or ragged table")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise BlockError(f"{path}: non-finite values")
    return {name: data[:, k] for k, name in enumerate(columns)}


def zero_crossing(x, y):
    """The one input at which y changes sign, by a cubic through the four nearest points."""
    above = numpy.asarray(y) >= 0
    changes = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(changes) != 1:
        raise BlockError(f"the output changes sign {len(changes)} times over the sweep")
    k = changes[0]
    low, high = max(0, k - 1), min(len(x), k + 3)
    shift = x[k]
    fit = numpy.polyfit(x[low:high] - shift, y[low:high], high - low - 1)
    roots = [root.real + shift for root in numpy.roots(fit) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if x[k] <= root <= x[k + 1]]
    if len(roots) != 1:
        raise BlockError(f"{len(roots)} roots between {x[k]:.4g} and {x[k + 1]:.4g}")
    return float(roots[0])


def trip_points(table):
    """Thresholds (V) of the seven comparators, and their trip points (V) by setting."""
    setting = numpy.round(table["v(setting)"]).astype(int)
    thresholds = []
    for k in range(1, COMPARATORS + 1):
        tap = table[f"tap{k}"]
        if numpy.ptp(tap) > 1e-4:
            raise BlockError(f"the threshold of comparator {k} moves by {numpy.ptp(tap) * 1e3:.3f} mV over the sweeps")
        thresholds.append(float(numpy.mean(tap)))
    trips = {}
    for index in SETTINGS:
        rows = setting == index
        if numpy.count_nonzero(rows) < 4:
            raise BlockError(f"setting {index} is missing from the sweep")
        x = table["input"][rows]
        if numpy.any(numpy.diff(x) <= 0):
            raise BlockError(f"the input of setting {index} does not rise")
        trips[index] = []
        for k in range(1, COMPARATORS + 1):
            try:
                trips[index].append(zero_crossing(x, table[f"amp{k}"][rows]))
            except BlockError as error:
                raise BlockError(f"comparator {k}, setting {index}: {error}") from error
    return thresholds, trips


def offsets(thresholds, trips):
    """Raw offset at the middle code, trim step per code and half-LSB shift, all in mV.

    The raw offset is taken at code 7.5, the mean of codes 7 and 8 at cal low. The half-LSB
    figure is the offset at cal low less that at cal high at the same code, where cal high also
    puts both reference gates on the centre tap.
    """
    by_code = {(cal, code): trips[index] for index, (cal, code) in SETTINGS.items()}
    raw, step, half = [], [], []
    for k, threshold in enumerate(thresholds):
        low7 = by_code[(False, 7)][k] - threshold
        low8 = by_code[(False, 8)][k] - threshold
        raw.append(1e3 * (low7 + low8) / 2)
        step.append(1e3 * (by_code[(False, 15)][k] - by_code[(False, 0)][k]) / 15)
        high = (by_code[(True, 7)][k] + by_code[(True, 8)][k]) / 2
        half.append(1e3 * ((low7 + low8) / 2 - high))
    return raw, step, half


def load_latency_post():
    path = ROOT / "benches" / "latency_post.py"
    spec = importlib.util.spec_from_file_location("latency_post", path)
    if spec is None:
        raise BlockError(f"cannot load {path}")
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except OSError as error:
        raise BlockError(f"cannot load {path}: {error}") from error
    return module


def step_delays(path):
    """Clock edge to 50 % of the DAC step, by direction and overdrive, in seconds.

    The definition is that of the latency bench, whose post script is used as it is.
    """
    table = read_table(path, LATENCY_COLUMNS)
    time = table["time"]
    if numpy.any(numpy.diff(time) <= 0):
        raise BlockError(f"{path}: time does not increase")
    try:
        delays = load_latency_post().step_delays(time, table["v(clk)"], table["idac"], table["step"])
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from error
    wanted = {(direction, od) for direction in ("up", "down") for od in OVERDRIVES_MV}
    if set(delays) != wanted:
        raise BlockError(f"{path}: steps {sorted(delays)}, expected {sorted(wanted)}")
    return delays


# FIGURES

def passive_figures(log):
    return {name: positive(log, name) for name in PASSIVES}


def dac_figures(log):
    """Unit steps from the currents into the summing nodes with all cells low, then cell k alone high.

    A step is positive when a high d pushes current into sump as a positive input does, so the
    cells of a loop with negative feedback read negative.
    """
    base = printed(log, "dac_sum_ua_0")
    return {
        "dac_step_ua": [printed(log, f"dac_sum_ua_{k}") - base for k in range(1, CELLS + 1)],
        "i_ref_ua": positive(log, "i_ref_ua"),
        "vref_over_r_ref_ua": positive(log, "vref_over_r_ref_ua"),
    }


def quantizer_figures(path):
    thresholds, trips = trip_points(read_table(path, TRIP_COLUMNS))
    raw, step, half = offsets(thresholds, trips)
    return {
        "thresholds_mv": [1e3 * threshold for threshold in thresholds],
        "raw_offset_mv": raw,
        "trim_step_mv": step,
        "half_lsb_mv": half,
    }


def latency_figures(path):
    """The delay table, up where the decision of comparator 7 rises, in ns at each overdrive."""
    delays = step_delays(path)
    return {
        "latency_overdrive_mv": list(OVERDRIVES_MV),
        "latency_up_ns": [delays[("up", od)] * 1e9 for od in OVERDRIVES_MV],
        "latency_down_ns": [delays[("down", od)] * 1e9 for od in OVERDRIVES_MV],
    }


def preamp_figures(log):
    # A single pole reaches half of its step after tau ln 2
    return {"preamp_tau_ns": positive(log, "preamp_lag_ns") / math.log(2)}


def noise_figures(log):
    return {"noise_nv": positive(log, "noise_nv")}


# DECKS

def sizes():
    return {name: device_size(CIRCUIT / f"{cell}.spice", name, device) for name, cell, device in SIZES}


def measure(folder, header, netlist, dc_only=False):
    """Every block figure at the corner and sample that header and netlist set. dc_only leaves out the
    latency transient and the preamplifier and noise decks, which no DC mean depends on."""
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "CIRCUIT": CIRCUIT, **sizes()}

    logs, cpu = {}, {}
    for name in DC_DECK_NAMES if dc_only else DECK_NAMES:
        text = deck_text(name, fields)
        if dc_only and name == "quantizer":
            text = without_latency(text)
        logs[name], cpu[name] = run_deck(folder, name, text)
    (folder / "cpu_seconds.txt").write_text("".join(f"{name} = {seconds:.2f}\n" for name, seconds in cpu.items()))

    figures = passive_figures(logs["passives"])
    figures.update(dac_figures(logs["dac"]))
    figures.update(quantizer_figures(folder / "trips.txt"))
    if dc_only:
        if set(figures) != set(DC_FIGURES):
            raise BlockError(f"figures {sorted(set(figures) ^ set(DC_FIGURES))} differ from the expected set")
        return figures
    figures.update(latency_figures(folder / "latency.txt"))
    figures.update(preamp_figures(logs["preamp"]))
    figures.update(noise_figures(logs["noise"]))
    if set(figures) != set(FIGURES):
        raise BlockError(f"figures {sorted(set(figures) ^ set(FIGURES))} differ from the expected set")
    return figures


def without_latency(text):
    """The quantizer deck with its latency transient cut, ending after the trip-point sweep."""
    start = text.find("* LATENCY")
    stop = text.rfind("quit")
    if start < 0 or stop < start:
        raise BlockError("the quantizer deck has no latency block to leave out")
    return text[:start] + text[stop:]
