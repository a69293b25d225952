import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_post  # noqa: E402
from model.spice import BlockError, check_log, printed  # noqa: E402,F401
from model import spice  # noqa: E402

CIRCUIT = ROOT / "circuit"
OTA1_BENCH = ROOT / "benches" / "ota1.sp"
OTA2_BENCH = ROOT / "benches" / "ota2.sp"
SERVO = ("esense", "rservo", "cservo", "bservp", "bservn")
INTEGRATOR1 = CIRCUIT / "dhalo_integrator1.spice"
INTEGRATOR2 = CIRCUIT / "dhalo_integrator2.spice"
QUANTIZER = CIRCUIT / "dhalo_quantizer.spice"
MODULATOR = CIRCUIT / "dhalo_modulator.spice"
OTA1 = CIRCUIT / "dhalo_ota1.spice"

POINTS = 20  # per decade
START_HZ = 1e3
STOP_HZ = 1e11
REFERENCE_HZ = 10e6  # integrator 2 must follow its ideal here, well above the finite-gain droop
BALANCE_MV = 2  # outputs further apart than this mean the servo lost the operating point


# CIRCUIT FILES

def element(path, name):
    """Nodes, model and parameters of one instance line in a circuit file."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path} is missing")
    for line in path.read_text().splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() == name.lower():
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) < 2:
                raise BlockError(f"{path}: {name} has no model")
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            return plain[:-1], plain[-1], parameters
    raise BlockError(f"{path} holds no {name}")


def placed(path, name, nodes, label=None):
    """The instance line of a circuit file, renamed and with its first nodes replaced."""
    own_nodes, model, parameters = element(path, name)
    if len(nodes) > len(own_nodes):
        raise BlockError(f"{name} in {path} has only {len(own_nodes)} nodes")
    merged = list(nodes) + own_nodes[len(nodes):]
    words = [label or name, *merged, model, *(f"{key}={value}" for key, value in parameters.items())]
    return " ".join(words)


def bench_body(path):
    """The netlist of a bench deck, between its title line and its control section."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        end = lines.index(".control")
    except ValueError:
        raise BlockError(f"{path} has no control section") from None
    return "\n".join(lines[1:end])


def servo_lines(path):
    """The DC servo of a bench deck, which senses bp - bn and moves the sources at svp and svn."""
    lines = {line.split()[0]: line for line in bench_body(path).splitlines() if line.split()}
    missing = [name for name in SERVO if name not in lines]
    if missing:
        raise BlockError(f"{path} has no {', '.join(missing)}")
    return "\n".join(lines[name] for name in SERVO)


# DECKS

def sweep():
    return f"ac dec {POINTS} {START_HZ:g} {STOP_HZ:g}"


def balance_lines(positive, negative):
    return f"""setplot op1
let out_diff = 1000 * (v({positive}) - v({negative}))
echo "out_diff_mv = $&out_diff"
"""


# The OTA1 deck keeps the ota1 bench's netlist in its order, so a sample draws the same mismatch there.
def ota1_deck(header, netlist):
    return f"""OTA1 loop in integrator 1 for the model
.include "{header}"
.include "{netlist}"
{bench_body(OTA1_BENCH)}

.control
set wr_singlescale
set wr_vecnames
option keepopinfo

* differential voltage injection
alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter vxn acphase = 180
{sweep()}
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
wrdata ota1_dm_v.txt va vb
{balance_lines("ap", "an")}
* differential current injection
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixn acphase = 180
{sweep()}
let ia = i(vxn) - i(vxp)
let ib = ia + 1
wrdata ota1_dm_i.txt ia ib

* loaded gain from the integrator input
alter ixp acmag = 0
alter ixn acmag = 0
alter vip acmag = 0.5
alter vin acmag = 0.5
alter vin acphase = 180
{sweep()}
let vout = v(ap) - v(an)
let vsum = v(sump) - v(sumn)
wrdata ota1_gain.txt vout vsum
.endc

.end
"""


def int2_deck(header, netlist):
    return f"""Integrator 2 closed-loop response for the model
.include "{header}"
.include "{netlist}"
.include "{INTEGRATOR2}"

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
vss vss 0 0
vrefs vrefsrc 0 {{vref}}
rrefs vrefsrc vref 1k
xbias vdd vss vref vcm ibota1 ibias ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
{placed(OTA1, "xmb0", ["ibota1", "ibota1", "vss", "vss"], "xload1")}

* INTEGRATOR 1 OUTPUT THROUGH 50 OHM
ecm cm 0 vcm 0 1
vip sip svp dc 0 ac 0.5
vin sin svn dc 0 ac 0.5 180
rsp sip ip 50
rsn sin in 50

* INTEGRATOR 2, NOT HELD
vhold hold 0 0
xint vdd vss ip in bp bn vq hold ibias dhalo_integrator2

* RESONATOR INTO THE INTEGRATOR 1 SUM NODES AT VCM
{placed(INTEGRATOR1, "xrgp", ["bp", "cm"])}
{placed(INTEGRATOR1, "xrgn", ["bn", "cm"])}

* WIRES
{placed(MODULATOR, "xcp3", ["ip"], "xcv1p")}
{placed(MODULATOR, "xcp4", ["in"], "xcv1n")}
{placed(MODULATOR, "xcp5", ["bp"], "xcv2p")}
{placed(MODULATOR, "xcp6", ["bn"], "xcv2n")}
{placed(QUANTIZER, "xcw1", ["bp"], "xcbp")}
{placed(QUANTIZER, "xcw2", ["bn"], "xcbn")}

* SEVEN COMPARATORS AS THE LOAD, CLOCK LOW
xlad vss ilad t1 t2 t3 vq t5 t6 t7 dhalo_ladder
vclk clks 0 0
rclk clks clk 50
vcal cal 0 0
vtrim1 trim1 0 {{vdd}}
vtrim0 trim0 0 0
xcmp1 vdd vss bp bn t1 t7 vq cal clk vbcmp trim1 trim0 trim0 trim0 d1 db1 dhalo_comparator
xcmp2 vdd vss bp bn t2 t6 vq cal clk vbcmp trim1 trim0 trim0 trim0 d2 db2 dhalo_comparator
xcmp3 vdd vss bp bn t3 t5 vq cal clk vbcmp trim1 trim0 trim0 trim0 d3 db3 dhalo_comparator
xcmp4 vdd vss bp bn vq vq vq cal clk vbcmp trim1 trim0 trim0 trim0 d4 db4 dhalo_comparator
xcmp5 vdd vss bp bn t5 t3 vq cal clk vbcmp trim1 trim0 trim0 trim0 d5 db5 dhalo_comparator
xcmp6 vdd vss bp bn t6 t2 vq cal clk vbcmp trim1 trim0 trim0 trim0 d6 db6 dhalo_comparator
xcmp7 vdd vss bp bn t7 t1 vq cal clk vbcmp trim1 trim0 trim0 trim0 d7 db7 dhalo_comparator

* DC SERVO OF THE OTA2 BENCH
{servo_lines(OTA2_BENCH)}

* R2, RZ AND C2 ALONE FOR THE IDEAL RESPONSE
* Each is driven from cm and returns through its own ammeter, so the same run gives its value at the
* corner. These copies draw their own mismatch, so at a sample they stand for the integrator's
* elements only to within the matching of rppd and cap_cmim.
vr2 r2a cm dc 0 ac 1
{placed(INTEGRATOR2, "xr2p", ["r2a", "r2b"], "xr2")}
vmr2 r2b cm dc 0
vrz rza cm dc 0 ac 1
{placed(INTEGRATOR2, "xrzp", ["rza", "rzb"], "xrz")}
vmrz rzb cm dc 0
vc2 c2a cm dc 0 ac 1
{placed(INTEGRATOR2, "xc2p", ["c2a", "c2b"], "xc2")}
vmc2 c2b cm dc 0

.control
set wr_singlescale
set wr_vecnames
option keepopinfo
{sweep()}
let vout = v(bp) - v(bn)
let vin = v(ip) - v(in)
let vsum = v(xint.sump) - v(xint.sumn)
let yr2 = i(vmr2)
let yrz = i(vmrz)
let yc2 = i(vmc2)
wrdata int2.txt vout vin vsum yr2 yrz yc2
{balance_lines("bp", "bn")}.endc

.end
"""


# RUNS

def run_deck(folder, name, text):
    log, _ = spice.run_deck(folder, name, text)
    balance = printed(log, "out_diff_mv")
    if abs(balance) > BALANCE_MV:
        raise BlockError(f"{name}: the outputs sit {balance:.3g} mV apart, the servo lost them")
    return log


# FIGURES

def read(path, count):
    try:
        return loop_post.read_complex(path, count)
    except loop_post.LoopError as error:
        raise BlockError(str(error)) from error


def ota1_figures(folder):
    folder = Path(folder)
    frequency, (va, vb) = read(folder / "ota1_dm_v.txt", 2)
    frequency_i, (ia, ib) = read(folder / "ota1_dm_i.txt", 2)
    frequency_g, (vout, vsum) = read(folder / "ota1_gain.txt", 2)
    for other in (frequency_i, frequency_g):
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise BlockError("the OTA1 runs do not share one frequency scale")
    try:
        ugf, margin = loop_post.crossing(frequency, loop_post.double_injection(va, vb, ia, ib))
    except loop_post.LoopError as error:
        raise BlockError(f"OTA1 loop: {error}") from error
    return {
        "ota1_gain_db": 20 * math.log10(abs(vout[0] / vsum[0])),
        "ota1_ugf_mhz": ugf / 1e6,
        "ota1_pm_deg": margin,
    }


def bandwidth(frequency, ratio):
    """-3 dB point of the measured-to-ideal ratio, the first fall below 1/sqrt(2) above REFERENCE_HZ.

    The ratio must be near 1 and in phase at REFERENCE_HZ, so that a wrong element value or a swapped
    sign fails here instead of giving a bandwidth."""
    if not frequency[0] <= REFERENCE_HZ < frequency[-1]:
        raise BlockError(f"the sweep does not hold {REFERENCE_HZ:g} Hz")
    start = int(np.searchsorted(frequency, REFERENCE_HZ))
    reference = ratio[start]
    if abs(20 * math.log10(abs(reference))) > 1 or reference.real <= 0:
        raise BlockError(f"the response is {abs(reference):.3g} at "
                         f"{math.degrees(np.angle(reference)):.0f} deg of its ideal at {REFERENCE_HZ:g} Hz")
    magnitude = 20 * np.log10(np.abs(ratio[start:]))
    below = np.nonzero(magnitude < -10 * math.log10(2))[0]
    if len(below) == 0:
        raise BlockError("the response stays within 3 dB of its ideal to the end of the sweep")
    k = below[0]
    log_f = np.log10(frequency[start:])
    level = -10 * math.log10(2)
    t = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return 10 ** (log_f[k - 1] + t * (log_f[k] - log_f[k - 1]))


def phase_pole(frequency, ratio):
    """Frequency at which the measured-to-ideal ratio lags by 45 deg, the pole of a single-pole lag with
    the same phase there. The loop sees integrator 2 as a delay, which the phase carries and the
    -3 dB point, raised by peaking, does not."""
    if not frequency[0] <= REFERENCE_HZ < frequency[-1]:
        raise BlockError(f"the sweep does not hold {REFERENCE_HZ:g} Hz")
    start = int(np.searchsorted(frequency, REFERENCE_HZ))
    phase = np.degrees(np.unwrap(np.angle(ratio[start:])))
    if abs(phase[0]) > 10:
        raise BlockError(f"the response lags its ideal by {-phase[0]:.0f} deg at {REFERENCE_HZ:g} Hz")
    below = np.nonzero(phase < -45)[0]
    if len(below) == 0:
        raise BlockError("the response never lags its ideal by 45 deg")
    k = below[0]
    log_f = np.log10(frequency[start:])
    t = (phase[k - 1] + 45) / (phase[k - 1] - phase[k])
    return 10 ** (log_f[k - 1] + t * (log_f[k] - log_f[k - 1]))


def int2_figures(folder):
    frequency, (vout, vin, vsum, yr2, yrz, yc2) = read(Path(folder) / "int2.txt", 6)
    if frequency[0] > START_HZ * 1.001:
        raise BlockError("the integrator 2 sweep starts above its gain frequency")
    if min(abs(yr2[0]), abs(yrz[0]), abs(yc2[0])) == 0:
        raise BlockError("an element of the ideal response carries no current")

    # element values at the lowest frequency
    r2 = 1 / yr2[0].real
    rz = 1 / yrz[0].real
    c2 = yc2[0].imag / (2 * math.pi * frequency[0])
    if min(r2, rz, c2) <= 0:
        raise BlockError(f"element values R2 {r2:.4g}, Rz {rz:.4g}, C2 {c2:.4g} are not all positive")

    s = 2j * np.pi * frequency
    ideal = (rz + 1 / (s * c2)) / r2
    return {
        "ota2_gain_db": 20 * math.log10(abs(vout[0] / vsum[0])),
        "int2_bandwidth_mhz": bandwidth(frequency, vout / vin / ideal) / 1e6,
        "int2_pole_mhz": phase_pole(frequency, vout / vin / ideal) / 1e6,
    }


def measure(folder, header, netlist):
    folder = Path(folder)
    for path in (Path(header), Path(netlist)):
        if not path.exists():
            raise BlockError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()

    run_deck(folder, "ota1", ota1_deck(header, netlist))
    run_deck(folder, "int2", int2_deck(header, netlist))
    return {**ota1_figures(folder), **int2_figures(folder)}
