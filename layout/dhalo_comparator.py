import os
import sys
from collections import Counter

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PY = PDK + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PY, PY + "/pycell4klayout-api/source/python"]
os.environ.setdefault("KLAYOUT_PATH", PDK + "/ihp-sg13g2/libs.tech/klayout")
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# DEVICE TABLE: name, type, w (um, all fingers), l (um), ng, drain, gate, source
# (bulk: vss for nmos and rppd, vdd for pmos). Keep in line with circuit/dhalo_comparator.spice.
DEVICES = [
    ("xical", "pmos", 0.5, 0.13, 1, "calb", "cal", "vdd"),
    ("xicaln", "nmos", 0.3, 0.13, 1, "calb", "cal", "vss"),
    ("xsp1", "pmos", 6, 0.13, 3, "refp", "cal", "gate_p"),
    ("xsn1", "nmos", 3, 0.13, 2, "refp", "calb", "gate_p"),
    ("xsp2", "pmos", 6, 0.13, 3, "refc", "calb", "gate_p"),
    ("xsn2", "nmos", 3, 0.13, 2, "refc", "cal", "gate_p"),
    ("xsp3", "pmos", 6, 0.13, 3, "refn", "cal", "gate_n"),
    ("xsn3", "nmos", 3, 0.13, 2, "refn", "calb", "gate_n"),
    ("xsp4", "pmos", 6, 0.13, 3, "refc", "calb", "gate_n"),
    ("xsn4", "nmos", 3, 0.13, 2, "refc", "cal", "gate_n"),
    ("xa1", "nmos", 6, 0.35, 2, "amp_n", "inp", "tail_a"),
    ("xa2", "nmos", 6, 0.35, 2, "amp_p", "gate_p", "tail_a"),
    ("xb1", "nmos", 6, 0.35, 2, "amp_p", "inn", "tail_b"),
    ("xb2", "nmos", 6, 0.35, 2, "amp_n", "gate_n", "tail_b"),
    ("xta", "nmos", 24, 1, 12, "tail_a", "vbn", "vss"),
    ("xtb", "nmos", 24, 1, 12, "tail_b", "vbn", "vss"),
    ("xpr", "nmos", 12, 1, 6, "pbias", "vbn", "vss"),
    ("xpd", "pmos", 3.2, 0.5, 2, "pbias", "pbias", "vdd"),
    ("xpp", "pmos", 3.9, 0.5, 2, "amp_p", "pbias", "vdd"),
    ("xpn", "pmos", 3.9, 0.5, 2, "amp_n", "pbias", "vdd"),
    ("xrst", "pmos", 1, 0.13, 1, "amp_p", "reset_gate", "amp_n"),
    ("xdl1p", "pmos", 0.3, 0.5, 1, "late1", "clk", "vdd"),
    ("xdl1n", "nmos", 0.15, 0.5, 1, "late1", "clk", "vss"),
    ("xdl2p", "pmos", 0.3, 0.5, 1, "late2", "late1", "vdd"),
    ("xdl2n", "nmos", 0.15, 0.5, 1, "late2", "late1", "vss"),
    ("xdl3p", "pmos", 0.5, 0.13, 1, "reset_gate", "late2", "vdd"),
    ("xdl3n", "nmos", 0.3, 0.13, 1, "reset_gate", "late2", "vss"),
    ("xit3p", "pmos", 0.3, 0.13, 1, "trim3b", "trim3", "vdd"),
    ("xit3n", "nmos", 0.15, 0.13, 1, "trim3b", "trim3", "vss"),
    ("xit2p", "pmos", 0.3, 0.13, 1, "trim2b", "trim2", "vdd"),
    ("xit2n", "nmos", 0.15, 0.13, 1, "trim2b", "trim2", "vss"),
    ("xit1p", "pmos", 0.3, 0.13, 1, "trim1b", "trim1", "vdd"),
    ("xit1n", "nmos", 0.15, 0.13, 1, "trim1b", "trim1", "vss"),
    ("xit0p", "pmos", 0.3, 0.13, 1, "trim0b", "trim0", "vdd"),
    ("xit0n", "nmos", 0.15, 0.13, 1, "trim0b", "trim0", "vss"),
    ("xu3", "nmos", 14.4, 8, 8, "unit3", "vbn", "vss"),
    ("xu2", "nmos", 7.2, 8, 4, "unit2", "vbn", "vss"),
    ("xu1", "nmos", 3.6, 8, 2, "unit1", "vbn", "vss"),
    ("xu0", "nmos", 1.8, 8, 1, "unit0", "vbn", "vss"),
    ("xuh", "nmos", 1.8, 16, 1, "unith", "vbn", "vss"),
    ("xw3p", "nmos", 0.3, 0.13, 1, "amp_p", "trim3", "unit3"),
    ("xw3n", "nmos", 0.3, 0.13, 1, "amp_n", "trim3b", "unit3"),
    ("xw2p", "nmos", 0.3, 0.13, 1, "amp_p", "trim2", "unit2"),
    ("xw2n", "nmos", 0.3, 0.13, 1, "amp_n", "trim2b", "unit2"),
    ("xw1p", "nmos", 0.3, 0.13, 1, "amp_p", "trim1", "unit1"),
    ("xw1n", "nmos", 0.3, 0.13, 1, "amp_n", "trim1b", "unit1"),
    ("xw0p", "nmos", 0.3, 0.13, 1, "amp_p", "trim0", "unit0"),
    ("xw0n", "nmos", 0.3, 0.13, 1, "amp_n", "trim0b", "unit0"),
    ("xwhp", "nmos", 0.3, 0.13, 1, "amp_p", "calb", "unith"),
    ("xwhn", "nmos", 0.3, 0.13, 1, "amp_n", "cal", "unith"),
    ("xlt", "nmos", 10, 0.13, 5, "latch_tail", "clk", "vss"),
    ("xl1", "nmos", 3.5, 0.13, 2, "fall_p", "amp_p", "latch_tail"),
    ("xl2", "nmos", 3.5, 0.13, 2, "fall_n", "amp_n", "latch_tail"),
    ("xlp1", "pmos", 0.5, 0.13, 1, "fall_p", "clk", "vdd"),
    ("xlp2", "pmos", 0.5, 0.13, 1, "fall_n", "clk", "vdd"),
    ("xlc1", "pmos", 4, 0.13, 4, "fall_p", "fall_n", "vdd"),
    ("xlc2", "pmos", 4, 0.13, 4, "fall_n", "fall_p", "vdd"),
    ("xci1p", "pmos", 1, 0.13, 1, "clk_b", "clk", "vdd"),
    ("xci1n", "nmos", 0.3, 0.13, 1, "clk_b", "clk", "vss"),
    ("xlt2", "pmos", 10, 0.13, 5, "regen_tail", "clk_b", "vdd"),
    ("xl5", "pmos", 4, 0.13, 2, "set", "reset", "regen_tail"),
    ("xl6", "pmos", 4, 0.13, 2, "reset", "set", "regen_tail"),
    ("xl3", "nmos", 1, 0.13, 1, "set", "reset", "vss"),
    ("xl4", "nmos", 1, 0.13, 1, "reset", "set", "vss"),
    ("xlr1", "nmos", 1, 0.13, 1, "set", "fall_p", "vss"),
    ("xlr2", "nmos", 1, 0.13, 1, "reset", "fall_n", "vss"),
    ("xis1p", "pmos", 3, 0.13, 2, "set_b", "set", "vdd"),
    ("xis1n", "nmos", 1.5, 0.13, 1, "set_b", "set", "vss"),
    ("xir1p", "pmos", 3, 0.13, 2, "reset_b", "reset", "vdd"),
    ("xir1n", "nmos", 1.5, 0.13, 1, "reset_b", "reset", "vss"),
    ("xq1p", "pmos", 4.5, 0.13, 3, "d", "set_b", "vdd"),
    ("xq1n", "nmos", 3, 0.13, 3, "d", "reset", "vss"),
    ("xqb1p", "pmos", 4.5, 0.13, 3, "db", "reset_b", "vdd"),
    ("xqb1n", "nmos", 3, 0.13, 3, "db", "set", "vss"),
    ("xk1p", "pmos", 0.3, 0.3, 1, "d", "db", "vdd"),
    ("xk1n", "nmos", 0.3, 0.3, 1, "d", "db", "vss"),
    ("xk2p", "pmos", 0.3, 0.3, 1, "db", "d", "vdd"),
    ("xk2n", "nmos", 0.3, 0.3, 1, "db", "d", "vss"),
    # resistors: name, "rppd", w, l, segments, end 1, -, end 2; MIM: name, "cmim", w, l, 1, top, -, bottom
    ("xrp", "rppd", 0.5, 18.5, 1, "amp_p", None, "vdd"),
    ("xrn", "rppd", 0.5, 18.5, 1, "amp_n", None, "vdd"),
    ("xcg1", "cmim", 4, 4, 1, "gate_p", None, "vss"),
    ("xcg2", "cmim", 4, 4, 1, "gate_n", None, "vss"),
]
DEV = {d[0]: d for d in DEVICES}
PORTS = "vdd vss inp inn refp refn refc cal clk vbn trim3 trim2 trim1 trim0 d db".split()
INNER_LABELS = "amp_p amp_n latch_tail regen_tail fall_p fall_n set reset gate_p gate_n clk_b".split()

# PLACEMENT: rows from the bottom up. An entry is a device name (all its fingers, one PCell), or
# (name, k) for k of its fingers as one PCell ("!" after the name swaps source and drain, or puts a
# resistor's end 1 on its left), "D" a dummy of the row's kind with every terminal on its rail ("DU"
# one of the trim rows, "DP" a PMOS one the size of xrst, which balances xrst across the pairs),
# "T" a substrate or well tie, ("@", x) the next device at x from the row's start (first in a row:
# a row that starts at x, uncentred).
# PMOS devices and "TN" (an NWell tie) in an NMOS row share a well of their own.
TRIM_DUMMY = (1.8, 8, 1)  # w, l, ng of a trim-row dummy
ROWS = [
    ("nmos", [("DU", "T", ("xu3", 1), ("xu2", 1), ("xu3", 1), "T", ("xu1", 1), ("xu2", 1), ("xu3", 1), "T", "DU", "T")]),
    ("nmos", [("DU", "T", ("xu3", 1), ("xu2", 1), "T", ("xuh", 1), "T", ("xu2", 1), ("xu3", 1), "T", "DU", "T")]),
    ("nmos", [("DU", "T", ("xu3", 1), ("xu1", 1), ("xu3", 1), "T", ("xu0", 1), ("xu3", 1), "T", "DU", "T")]),
    # static PMOS: cal switches, trim inverters and the load mirror diode
    ("pmos", [("T", "xsp1", "xsp2", "T", "xical", "xit3p", "xit2p", "xit1p", "xit0p", "T", "xsp3", "xsp4", "T", "xpd", "T")]),
    # static NMOS, the pair tails and the load mirror's reference
    ("nmos", [("T", "xsn1", "xsn2", "T", "xicaln", "xit3n", "xit2n", "xit1n", "xit0n", "T", "xta", "T", "xtb", "T",
               "xsn3", "xsn4", "T", "xpr", "T")]),
    # preamplifier, flipped (sources and drains up): load resistors at the ends (their
    # preamplifier ends inward), the steering switches of each output, the PMOS loads in wells of
    # their own, and the pairs in common centroid with dummies, drains facing
    ("nmos~", [("T", "xrp", "xw3p", "xw2p!", "xw1p", "xw0p!", "xwhp", "TN", "xpp", "xrst", "D",
                ("xa1", 1), ("xb2!", 1), ("xb1", 1), ("xa2!", 1), ("xa2", 1), ("xb1!", 1), ("xb2", 1), ("xa1!", 1),
                "D", "DP", "xpn", "TN", "xwhn!", "xw0n", "xw1n!", "xw2n", "xw3n!", "xrn!", "T")]),
    # latch inputs and tail, flipped, facing the precharge row across a channel of the latch nodes
    # alone, each input's drain under a drain of the cross PMOS
    ("nmos~", [("T", "xl1", ("@", 3.41), "xlt", ("@", 5.88), "xl2", "T")]),
    # latch precharge and cross PMOS
    ("pmos", [("T", "xlp1", "xlc1", "xlc2", "xlp2!", "T")]),
    # reset devices of the regenerating stage, flipped so that their gates meet the cross pair's,
    # each gate clear of the cross gate beside it
    ("nmos~", [("xlr1", ("@", 3.51), "xlr2")]),
    # regenerating stage and SR latch, with the clock inverter and the reset delay at the end
    ("nmos~", [("T", "xis1n", "xq1n", "xk1n", "xl3", "xl4!", "xk2n!", "xqb1n!", "xir1n!",
                "xci1n", "xdl1n", "xdl2n", "xdl3n", "T")]),
    ("pmos~", [("T", "xis1p", "xq1p", "xk1p", "xl5", "xlt2", "xl6", "xk2p!", "xqb1p!", "xir1p!", "xci1p",
               "xdl1p", "xdl2p", "xdl3p", "T")]),
]
# Rows with a differential core centre that core on the preamplifier pairs, the others their outline.
AXES = {5: ("xa1", "xa2", "xb1", "xb2"), 6: ("xlt",), 7: ("xlc1", "xlc2"), 8: ("xlr1", "xlr2"), 9: ("xl3", "xl4"),
        10: ("xlt2",)}
CAP_ROW = 5        # the preamplifier row: rows centre on it, and the MIM capacitors sit at its height
LATCH_ROW = 6      # the latch inputs
GAP = 0.45         # um between the bounding boxes of neighbouring devices of a row
WELL_GAP = 1.65    # um from a PMOS island's devices to the NMOS devices beside it
PITCH = 0.5        # Metal3 track pitch in a channel, and the step of Metal4 column places
PAD_Y = 0.145      # source and drain pads, above the active's lower edge
# Nets that run in Metal3 along the line of most of their pins in a row, so those pins need no drop
# and the drops of other nets have no neighbour of theirs: the latch tail on the inputs' pads, and vdd
# on the pads and the precharge clock on the gates of the precharge row.
PIN_LINES = {LATCH_ROW: ("latch_tail",), LATCH_ROW + 1: ("vdd", "clk")}
EDGE = 0.4         # row edge to the nearest track, where a via's Metal2 landing clears the pin pads
COLUMN_SPACE = 1.19  # least distance between Metal4 columns of different nets that run side by side

L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
L_V2, L_M3, L_V3, L_M4, L_V4, L_M5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
L_TV1, L_TM1, L_NW = (125, 0), (126, 0), (31, 0)


def um(v):
    return int(round(v * 1000))


def fmt(v):
    return f"{v:.4g}u"


class Cell:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("dhalo_comparator")
        self.cur = self.top
        self.layers = {}

    def layer(self, ld):
        if ld not in self.layers:
            self.layers[ld] = self.ly.layer(*ld)
        return self.layers[ld]

    def rect(self, ld, x0, y0, x1, y1):
        self.cur.shapes(self.layer(ld)).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, ld, x, y, half):
        self.rect(ld, x - half, y - half, x + half, y + half)

    def text(self, ld, x, y, s):
        self.top.shapes(self.layer(ld)).insert(db.Text(s, db.Trans(db.Vector(um(x), um(y)))))

    def pcell(self, kind, params, x, y, rot=0, origin=False):
        """Place one PCell: its left edge at x (or its origin, with origin=True), its origin at height y."""
        c = self.ly.create_cell(kind, "SG13_dev", params)
        assert c is not None, (kind, params)
        left = 0 if origin else c.bbox().transformed(db.Trans(rot, False, 0, 0)).left
        inst = self.cur.insert(db.CellInstArray(c.cell_index(), db.Trans(rot, False, um(x) - left, um(y))))
        return c, inst

    def shapes_of(self, cell, ld, trans):
        li = self.ly.find_layer(*ld)
        if li is None:
            return []
        return [s.bbox().transformed(trans) for s in cell.shapes(li).each()]


def axis(r, cell, spans):
    if r not in AXES:
        return (cell.bbox().left + cell.bbox().right) / 2000
    xs = [x for name in AXES[r] for span in spans[name] for x in span]
    return (min(xs) + max(xs)) / 2


def via_stack(c, x, y, low, high):
    """Vias with 0.29 um landing squares from metal `low` up to metal `high` (1 = Metal1 ... 5 = Metal5)."""
    metals = [None, L_M1, L_M2, L_M3, L_M4, L_M5]
    vias = [None, L_V1, L_V2, L_V3, L_V4]
    for m in range(low, high):
        c.square(metals[m], x, y, 0.145)
        c.square(vias[m], x, y, 0.095)
        c.square(metals[m + 1], x, y, 0.145)


def draw_row(c, r):
    """Draw row r into a cell of its own, active bottom at y = 0, sources and drains dropping below and
    gates climbing above. Returns the cell, its pins (side, x, y, net), its lowest and highest y, and
    the fingers placed of each device."""
    kind, groups = ROWS[r]
    kind = kind.rstrip("~")
    cell = c.ly.create_cell(f"row{r}")
    c.cur = cell
    pins, counts, xs_mos, spans, straps = [], {}, [], {}, []
    x, top, bottom = 0.0, 1.0, -0.1
    wells, last = [], ""   # PMOS islands of an NMOS row: NWell left, right, gate top
    for e in [e for g in groups for e in g] + [None]:
        name = e if isinstance(e, str) else (e[0] if e else "")
        in_well = name in ("TN", "DP") or (kind == "nmos" and DEV.get(name.rstrip("!"), ("", ""))[1] == "pmos")
        if kind == "nmos" and in_well != bool(wells and wells[-1][1] is None):
            # The well reaches 1.3 um past a tie at the island's edge, like a PMOS row's, and keeps
            # 0.31 um from N+ outside. A PMOS cell's own outline already gives that.
            margin = 1.3 if "TN" in (name, last) else 0.0
            if in_well:
                x += WELL_GAP - GAP if margin else 0.0
                wells.append([x - margin, None, 1.0])
            else:
                wells[-1][1] = x - GAP + margin
                x += WELL_GAP - GAP if margin else 0.0
        last = name
        if e is None:
            break
        if e == "TN":
            c.pcell("ntap1", {"w": "1u", "l": "1u"}, x, 0)
            via_stack(c, x + 0.5, 0.5, 1, 2)
            pins.append(("sd", x + 0.5, 0.5, "vdd"))
            xs_mos.append((x, x + 1.0))
            x += 1.0 + GAP
            continue
        if isinstance(e, tuple) and e[0] == "@":
            x = max(x, e[1])
            continue
        if e == "T":
            tap = "ptap1" if kind != "pmos" else "ntap1"
            c.pcell(tap, {"w": "1u", "l": "1u"}, x, 0)
            via_stack(c, x + 0.5, 0.5, 1, 2)
            pins.append(("sd", x + 0.5, 0.5, "vss" if kind != "pmos" else "vdd"))
            xs_mos.append((x, x + 1.0))
            x += 1.0 + GAP
            continue
        if isinstance(e, str) and DEV.get(e.rstrip("!"), ("", ""))[1] == "rppd":
            name, typ, w, l, ng, n1, _, n2 = DEV[e.rstrip("!")]
            pc, inst = c.pcell("rppd", {"w": fmt(w), "l": fmt(l), "b": "0"}, x, 0, rot=1)
            pads = sorted(c.shapes_of(pc, (8, 2), inst.trans), key=lambda b: b.left)
            # end 1 (the preamplifier output) on the right, or on the left with "!"
            if e.endswith("!"):
                pads.reverse()
            for pad, net in ((pads[1], n1), (pads[0], n2)):
                px, py = pad.center().x / 1000, pad.center().y / 1000
                c.square(L_V1, px, py, 0.095)
                c.square(L_M2, px, py, 0.145)
                pins.append(("sd", px, py, net))
            counts[name] = counts.get(name, 0) + 1
            x = inst.bbox().right / 1000 + GAP
            top = max(top, inst.bbox().top / 1000)
            bottom = min(bottom, inst.bbox().bottom / 1000)
            continue
        if e in ("D", "DU", "DP"):
            w, l, nf = {"DU": TRIM_DUMMY, "DP": DEV["xrst"][2:5]}.get(e, (3, 0.35, 1))
            rail = "vss" if kind == "nmos" and not in_well else "vdd"
            nets = (rail, rail, rail)
        else:
            name, k = (e, None) if isinstance(e, str) else e
            swap = name.endswith("!")
            name = name.rstrip("!")
            _, typ, wt, l, ng, dn, gn, sn = DEV[name]
            nf = ng if k is None else k
            w = wt / ng * nf
            counts[name] = counts.get(name, 0) + nf
            nets = (sn, gn, dn) if not swap else (dn, gn, sn)
        pc, inst = c.pcell("pmos" if in_well else kind, {"w": fmt(w), "l": fmt(l), "ng": str(nf)}, x, 0)
        tr = inst.trans
        ya = max(b.top for b in c.shapes_of(pc, L_ACT, tr)) / 1000
        gates = sorted((b for b in c.shapes_of(pc, L_POLY, tr)), key=lambda b: b.left)
        gates = [g for i, g in enumerate(gates) if i == 0 or g.left != gates[i - 1].left]
        strips = sorted({(b.left, b.right) for b in c.shapes_of(pc, L_M1, tr) if b.bottom / 1000 < ya}, key=lambda s: s[0])
        assert len(strips) == nf + 1 and len(gates) == nf, (e, strips, gates)
        # source/drain strips: a Via1 on each, at the active's lower edge
        for i, (s0, s1) in enumerate(strips):
            sx = (s0 + s1) / 2000
            c.rect(L_M1, sx - 0.145, -0.06, sx + 0.145, 0.29)   # long enough for the minimum area
            c.square(L_V1, sx, PAD_Y, 0.095)
            c.square(L_M2, sx, PAD_Y, 0.145)
            net = nets[0] if i % 2 == 0 else nets[2]
            pins.append(("sd", sx, PAD_Y, net))
        straps.append((gates, ya, nets[1]))
        bb = inst.bbox()
        xs_mos.append((bb.left / 1000, bb.right / 1000))
        spans.setdefault(name, []).append(xs_mos[-1])
        top = max(top, ya + 0.69)
        if in_well:
            wells[-1][2] = max(wells[-1][2], ya + 0.69)
        x = bb.right / 1000 + GAP
    # gate straps in poly above the active, one contact, Metal1 up to a Via1. The contact sits on
    # the finger nearest the row's axis, so that mirrored devices have mirrored gate pins, or on the
    # middle finger in a row with no axis.
    middle = axis(r, None, spans) if r in AXES else None
    for gates, ya, net in straps:
        if middle is None:
            g = gates[(len(gates) - 1) // 2]
        else:
            g = min(gates, key=lambda gate: abs(gate.left + gate.right - 2000 * middle))
        gc = (g.left + g.right) / 2000
        x0 = min(gates[0].left / 1000, gc - 0.15)
        x1 = max(gates[-1].right / 1000, gc + 0.15)
        for gg in gates:
            c.rect(L_POLY, gg.left / 1000, gg.top / 1000 - 0.05, gg.right / 1000, ya + 0.3)
        c.rect(L_POLY, x0, ya + 0.15, x1, ya + 0.45)
        c.square(L_CONT, gc, ya + 0.30, 0.08)
        c.rect(L_M1, gc - 0.08, ya + 0.17, gc + 0.08, ya + 0.5)
        c.rect(L_M1, gc - 0.145, ya + 0.40, gc + 0.145, ya + 0.69)
        c.square(L_V1, gc, ya + 0.545, 0.095)
        c.square(L_M2, gc, ya + 0.545, 0.145)
        pins.append(("g", gc, ya + 0.545, net))
    if kind == "pmos":
        # the deck grows a buried layer 1 um inside any NWell over 3 um wide (NBL.a): the well
        # reaches 1.3 um past every tie, so that grown layer swallows the ties' own nBuLay
        c.rect(L_NW, xs_mos[0][0] - 1.3, -1.3, xs_mos[-1][1] + 1.3, max(top - 0.69 + 0.31, 2.5))
    for x0, x1, gate_top in wells:
        c.rect(L_NW, x0, -1.3, x1, max(gate_top - 0.69 + 0.31, 2.5))
    c.cur = c.top
    return cell, pins, bottom, top, counts, spans


def build(out):
    c = Cell()
    counts = {}
    made = [draw_row(c, r) for r in range(len(ROWS))]
    for m in made:
        for k, v in m[4].items():
            counts[k] = counts.get(k, 0) + v
    assert all(counts.get(d[0], 0) == d[4] for d in DEVICES if d[1] != "cmim"), \
        [(d[0], counts.get(d[0]), d[4]) for d in DEVICES if d[1] != "cmim" and counts.get(d[0], 0) != d[4]]
    # a flipped row ("~" after its kind) has its gates below and its sources and drains above.
    # Channel k lies under row k: its lower half holds the tracks of row k-1's nets going up, its
    # upper half those of row k's nets going down, each nearest its own row; Metal4 columns join them.
    n = len(ROWS)
    pins_of = []
    for r, (cell, pins, lo, hi, *_) in enumerate(made):
        flip = ROWS[r][0].endswith("~")
        pins_of.append([("up" if (side == "g") != flip else "down", x, y, net) for side, x, y, net in pins])
    shift = [axis(r, m[0], m[5]) for r, m in enumerate(made)]
    centre = shift[CAP_ROW]
    # every row is centred on the preamplifier pairs, unless it starts at a given place
    offset = [0.0 if ROWS[r][1][0][0] == "@" else round((centre - shift[r]) / 0.005) * 0.005 for r in range(n)]

    def sides(k, way, nets):
        """Pin x of each net in one half of channel k, for track_order to find pairs on either side."""
        r = k - 1 if way == "up" else k
        if not 0 <= r < n:
            return {}
        xs = {}
        for p in pins_of[r]:
            if p[0] == way and p[3] in nets:
                xs.setdefault(p[3], []).append(p[1] + offset[r] - centre)
        other = k if way == "up" else k - 1
        for p in pins_of[other] if 0 <= other < n else ():   # the other row's pins on the same tracks
            if p[0] != way and JOINED.get(k, {}).get(p[3]) == {"up": "lo", "down": "hi"}[way]:
                xs.setdefault(p[3], []).append(p[1] + offset[other] - centre)
        return xs

    chans = []
    for k in range(n + 1):
        below = {p[3] for p in pins_of[k - 1] if p[0] == "up"} if k > 0 else set()
        above = {p[3] for p in pins_of[k] if p[0] == "down"} if k < n else set()
        for net, half in JOINED.get(k, {}).items():
            if net in below | above:
                below, above = (below | {net}, above - {net}) if half == "lo" else (below - {net}, above | {net})
        below -= set(PIN_LINES.get(k - 1, ()))
        above -= set(PIN_LINES.get(k, ()))
        if k == LATCH_ROW:   # the latch input row's gates take columns of their own
            above = set()
        lower = track_order(below - set(AMP), sides(k, "up", below), k % 2 == 1)
        upper = track_order(above - set(AMP), sides(k, "down", above), k % 2 == 1)
        if k == CAP_ROW + 1:
            # amp_n runs on the row's pad line, amp_p's outer track keeps two free tracks from the
            # tails, and one free track parts the tails from the trim units
            lower = [None, ("amp_p",), None, None] + lower
            lower.insert(lower.index(("tail_b",)) + 1, None)
        if k == LATCH_ROW + 1:
            # the fall nodes nearest the PMOS, clear of the pad lines
            lower, upper = [("vss",), None], [("fall_p", "fall_n")]
        if k == LATCH_ROW + 2:   # a free track over the clock line
            lower = [None] + lower
        chans.append((lower, upper))
    gpins, rows, tracks, latch_gates = [], [], {}, []
    cursor = 0.0
    for r, (cell, pins, lo, hi, *_) in enumerate(made):
        flip = ROWS[r][0].endswith("~")
        low, up = chans[r]
        if r > 0:
            cursor += 2 * EDGE + PITCH * max(len(low) + len(up) - 1, 0)
        for i, slot in enumerate(up):
            for net in slot or ():
                tracks[(r, "hi", net)] = cursor - EDGE - PITCH * i
        y0 = cursor + hi if flip else cursor - lo
        dx = offset[r]
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, um(dx), um(y0))
        c.top.insert(db.CellInstArray(cell.cell_index(), trans))
        start = len(gpins)
        for way, x, y, net in pins_of[r]:
            k, half = (r, "hi") if way == "down" else (r + 1, "lo")
            half = JOINED.get(k, {}).get(net, half)
            key = (k, half, net)
            if way == "down" and r == LATCH_ROW:
                latch_gates.append((x + dx, y0 - y if flip else y0 + y, net))
                continue
            gpins.append((key, x + dx, y0 - y if flip else y0 + y, net))
        for net in PIN_LINES.get(r, ()):
            own = [p for p in gpins[start:] if p[3] == net]
            tracks[own[0][0]] = Counter(round(p[2], 3) for p in own).most_common(1)[0][0]
        rows.append((r, cursor, cursor + hi - lo))
        cursor += hi - lo
        for i, slot in enumerate(chans[r + 1][0]):
            for net in slot or ():
                tracks[(r + 1, "lo", net)] = cursor + EDGE + PITCH * i
    check_drops(gpins, tracks)
    wire(c, gpins, rows, tracks, latch_gates, centre)
    c.top.flatten(True)
    c.ly.write(out)
    return c


# Track order in a channel half, from the row outwards: the preamplifier and latch nodes nearest
# their devices (short drops), each pair split by a neighbour where the half has one, rails last.
NEAR = ["tail_a", "tail_b", "fall_p", "fall_n", "latch_tail", "set", "regen_tail", "reset",
        "clk", "d", "clk_b", "db", "gate_p", "refc", "gate_n", "set_b", "reset_b"]
SPACED = {"fall_p", "fall_n", "latch_tail", "set", "reset"}
PAIRS = [("amp_p", "amp_n"), ("fall_p", "fall_n"), ("set", "reset"), ("d", "db"), ("gate_p", "gate_n"),
         ("set_b", "reset_b"), ("tail_a", "tail_b")]
AMP = ("amp_p", "amp_n")   # wired on their own, in wire_amp
SPLIT = PAIRS[1:4]   # the first net of each left of the axis, the second right
# Latch nodes whose pins in both rows of a channel share one track there, in the half named
JOINED = {LATCH_ROW + 1: {"fall_p": "hi", "fall_n": "hi"}, LATCH_ROW + 2: {"fall_p": "lo", "fall_n": "lo"}}
# Columns are laid in this order, each as near the middle of its net's pins as the ones before allow.
FIRST_COLUMNS = ["fall_p", "fall_n", "set", "reset", "clk", "clk_b", "d", "db",
                 "gate_p", "gate_n", "regen_tail"]


def track_order(nets, xs, turn=False):
    """Tracks of a channel half, nearest the row first, each a tuple of its nets, with empty tracks
    (None) beside each latch node that has neighbours, to keep its coupling low. The two nets of a
    pair in SPLIT whose pins lie on their own sides of the axis (xs, from the axis) share one track,
    so that each sees the same neighbours. Where set and reset cross, they change places with
    every channel (turn), so that each spends as long beside the row."""
    order = sorted(nets, key=lambda n: (NEAR.index(n) if n in NEAR else len(NEAR) + (n in ("vss", "vdd")), n))
    for a, b in SPLIT:
        if a in order and b in order and max(xs[a]) < 0 < min(xs[b]):
            order.remove(b)
            order[order.index(a)] = (a, b)
    if turn and "set" in order and "reset" in order:
        i, j = order.index("set"), order.index("reset")
        order[i], order[j] = "reset", "set"
    out = []
    for i, n in enumerate(order):
        # two empty tracks around a shared pair track, one after any other latch node
        gap = 2 if isinstance(n, tuple) else 1
        while out and isinstance(n, tuple) and out[-gap:].count(None) < gap:
            out.append(None)
        out.append(n if isinstance(n, tuple) else (n,))
        if set(out[-1]) & SPACED and i + 1 < len(order):
            out += [None] * gap
    return out


def wire_amp(c, pins, gates, tracks, segments):
    """The preamplifier outputs in Metal3 along the line of the row's source and drain pads, where a
    pin needs no drop. amp_p leaves that line where amp_n's run begins, for its own track above."""
    near = Counter(round(y, 3) for _, y, _ in pins).most_common(1)[0][0]
    far = tracks[(CAP_ROW + 1, "lo", "amp_p")]
    split = min(x for x, _, net in pins if net == "amp_n") - 0.6

    def track_y(x, net):
        return near if net == "amp_n" or x < split else far

    # DROPS AND VIAS
    vias = {}
    for x, y, net in sorted(pins):
        ty = track_y(x, net)
        drop(c, x, y, ty, False)
        row = vias.setdefault((net, ty), [])
        if row and x - row[-1] < 0.6:
            c.rect(L_M2, row[-1] - 0.145, ty - 0.145, x + 0.145, ty + 0.145)
        else:
            via_stack(c, x, ty, 2, 3)
        row.append(x)

    # LATCH INPUT GATES
    for x, y, net in gates:
        ty = track_y(x, net)
        gate_column(c, x, y, ty, net, segments)
        vias.setdefault((net, ty), []).append(x)

    # TRACKS
    for (net, ty), xs in vias.items():
        xs.sort()
        x0, x1 = xs[0], xs[-1]
        if net == "amp_p" and ty == near:
            x1 = split
        if net == "amp_p" and ty == far:
            x0 = split
        c.rect(L_M3, x0 - 0.145, ty - 0.1, x1 + 0.145, ty + 0.1)
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.8:
                c.rect(L_M3, a, ty - 0.145, b, ty + 0.145)
    c.rect(L_M3, split - 0.1, near - 0.1, split + 0.1, far + 0.1)
    for net in AMP:
        x = min(x for x, _, n in pins if n == net)
        c.text((30, 25), x, track_y(x, net), net)


def gate_column(c, x, y, ty, net, segments):
    """A latch input row's gate straight to its track in Metal4, down across the channel below or up
    across the rows above."""
    via_stack(c, x, y, 2, 4)
    for layer in (L_M2, L_M3):   # landing pads long enough for the minimum area
        c.rect(layer, x - 0.145, y - 0.145, x + 0.145, y + 0.355)
    via_stack(c, x, ty, 3, 4)
    c.rect(L_M4, x - 0.1, min(y, ty) - 0.1, x + 0.1, max(y, ty) + 0.1)
    segments.append((net, x, min(y, ty), max(y, ty)))


def drop(c, x, y, ty, up):
    """A pin's Metal2 drop to its track. Where it is short, the pad grows over its strip instead (up
    for a row above the channel), for the minimum Metal2 area."""
    if abs(y - ty) > 0.4:
        c.rect(L_M2, x - 0.1, min(y, ty), x + 0.1, max(y, ty))
        return
    length = max(0.49, abs(y - ty) + 0.29)
    y0 = min(y, ty) - 0.145 if up else max(y, ty) + 0.145 - length
    c.rect(L_M2, x - 0.15, y0, x + 0.15, y0 + length)


def check_drops(pins, tracks):
    """No two Metal2 drops of different nets may come closer than the Metal2 spacing."""
    drops = sorted((x, min(y, tracks.get(k, y)), max(y, tracks.get(k, y)), net) for k, x, y, net in pins)
    for i, (x, y0, y1, net) in enumerate(drops):
        for (x2, z0, z1, net2) in drops[i + 1:]:
            if x2 - x >= 0.5:
                break
            if net2 != net and z0 < y1 + 0.495 and y0 < z1 + 0.495:
                raise SystemExit(f"Metal2 drops of {net} ({y0:.2f} to {y1:.2f}) and {net2} ({z0:.2f} to {z1:.2f}) meet at x = {x:.2f}")


def wire(c, pins, rows, tracks, latch_gates, centre):
    by_track = {}
    amp_pins = [(x, y, net) for (k, x, y, net) in pins if net in AMP]
    for (k, x, y, net) in sorted(p for p in pins if p[3] not in AMP):
        ty = tracks[k]
        drop(c, x, y, ty, k[1] == "hi")
        near = [v for v in by_track.get(k, []) if abs(v - x) < 0.6]
        if near:   # a drop of the same net just beside: share its via
            c.rect(L_M2, min(x, near[0]) - 0.145, ty - 0.145, max(x, near[0]) + 0.145, ty + 0.145)
        else:
            via_stack(c, x, ty, 2, 3)
        by_track.setdefault(k, []).append(x)
    keys_of = {}
    for key in by_track:
        keys_of.setdefault(key[2], []).append(key)
    # the two MIM capacitors sit at the height of the preamplifier row, just right of the columns of
    # their top plates (placed once the columns are), each top plate on a Metal5 wire of its own
    ycap = rows[CAP_ROW][1] + 4.0
    caps = []
    for i, name in enumerate(("xcg1", "xcg2")):
        _, _, w, l, _, tn, _, bn = DEV[name]
        iy = ycap - 3.0 - 1.5 * i
        closest = min((tracks[k] for k in keys_of[tn]), key=lambda t: abs(t - iy))
        iy = closest + PITCH * round((iy - closest) / PITCH)   # on its column's via pitch, with no notch
        caps.append([name, None, ycap, w, l, tn, bn, iy, ycap + l / 2])
    extra = {cap[5]: [cap[7]] for cap in caps}
    # Metal4 columns for nets that reach more than one channel
    need = [n for n in keys_of if len(keys_of[n]) > 1 or n in extra]
    order = [n for n in FIRST_COLUMNS if n in need]
    order += sorted(n for n in need if n not in FIRST_COLUMNS)
    col, span, segments = {}, {}, []
    wire_amp(c, amp_pins, [g for g in latch_gates if g[2] in AMP], tracks, segments)
    for x, y, net in latch_gates:
        if net not in AMP:   # the latch tail's clock, up to the precharge row's clock line
            key = (LATCH_ROW + 2, "lo", net)
            gate_column(c, x, y, tracks[key], net, segments)
            by_track[key].append(x)
    partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}

    def free(net, x, lo, hi):
        for other, xo, olo, ohi in segments:
            if olo > hi + 1.0 or ohi < lo - 1.0:
                continue
            wide = partner.get(net) == other or {net, other} & (SPACED | set(AMP))
            if abs(x - xo) < (2.4 if wide else COLUMN_SPACE):
                return False
        return True

    def place(net, want, lo, hi, ok=lambda x: True):
        x = next(want + s * k * PITCH for k in range(400) for s in (1, -1)
                 if ok(want + s * k * PITCH) and free(net, want + s * k * PITCH, lo, hi))
        segments.append((net, x, lo, hi))
        return x

    def reach(net):
        ys = [tracks[k] for k in keys_of[net]] + extra.get(net, [])
        return min(ys), max(ys)

    def wanted(net):
        """Where the column lengthens its tracks least (ties: the middle of its pins)."""
        spans = [(min(by_track[k]), max(by_track[k])) for k in keys_of[net]]
        xs = sorted(x for k in keys_of[net] for x in by_track[k])
        grid = [round(x / PITCH) * PITCH + PITCH / 2 for x in xs]
        return min(grid, key=lambda x: (sum(max(0, x - b) + max(0, a - x) for a, b in spans),
                                        abs(x - xs[len(xs) // 2])))

    # The columns of a pair are mirrored about the axis, the first on its own side.
    for net in order:
        if net in col:
            continue
        other = partner.get(net)
        if other not in need or other in col:
            col[net], span[net] = place(net, wanted(net), *reach(net)), reach(net)
            continue
        xs = [x for k in keys_of[net] for x in by_track[k]]
        side = -1 if (net, other) in SPLIT or sum(xs) / len(xs) < centre else 1
        want = wanted(net)
        lo, hi = reach(net)
        lo2, hi2 = reach(other)
        tries = (want + s * k * PITCH for k in range(400) for s in (1, -1))
        x = next(x for x in tries if side * (x - centre) >= 1.2 and free(net, x, lo, hi)
                 and free(other, 2 * centre - x, lo2, hi2))
        segments.append((net, x, lo, hi))
        segments.append((other, 2 * centre - x, lo2, hi2))
        col[net], span[net] = x, (lo, hi)
        col[other], span[other] = 2 * centre - x, (lo2, hi2)
    # right of every column that passes their height, with a short vss column under the first plate
    # down to the nearest vss track below it
    _, _, cy, w, l, tn, bn, iy, yb = caps[0]
    ty, vkey = max((tracks[k], k) for k in keys_of[bn] if tracks[k] < yb)
    x = max(xo for (_, xo, lo, hi) in segments if lo < cy + l + 1.0 and hi > ty - 1.0) + 2.0
    for cap in caps:
        cap[1] = x
        x += cap[3] + 3.0
    cx0 = caps[0][1]
    xv = place(bn, cx0 + w / 2, ty, yb, ok=lambda x: cx0 - 0.3 < x < cx0 + w + 0.3)
    by_track[vkey].append(xv)
    via_stack(c, xv, yb, 4, 5)
    for key, xs in by_track.items():
        net = key[2]
        ty = tracks[key]
        vias = list(xs)
        for (n2, xo, lo, hi) in segments:
            if n2 == net and lo - 0.01 <= ty <= hi + 0.01:
                vias.append(xo)
                via_stack(c, xo, ty, 3, 4)
        vias.sort()
        x0, x1 = vias[0], max(vias[-1], vias[0] + 0.6)
        # a minimum-width track; landing squares closer than 0.8 um are joined, leaving no notch
        c.rect(L_M3, x0 - 0.145, ty - 0.1, x1 + 0.145, ty + 0.1)
        for a, b in zip(vias, vias[1:]):
            if b - a < 0.8:
                c.rect(L_M3, a, ty - 0.145, b, ty + 0.145)
    for (net, xo, lo, hi) in segments:
        c.rect(L_M4, xo - 0.1, lo - 0.1, xo + 0.1, hi + 0.1)
    for (name, cx, cy, w, l, tn, bn, iy, yb) in caps:
        c.pcell("cmim", {"w": fmt(w), "l": fmt(l)}, cx, cy, origin=True)
        # top plate: TopMetal1 down to a Metal5 island under the capacitor, TopVia1 there, and
        # Metal5 on to the column of its net
        c.rect(L_TM1, cx + 0.11, iy - 0.9, cx + w - 0.11, cy + l - 0.11)
        c.rect(L_M5, cx + 0.5, iy - 0.45, cx + w - 0.5, iy + 0.45)
        c.square(L_TV1, cx + w / 2, iy, 0.21)
        c.rect(L_M5, col[tn] - 0.145, iy - 0.145, cx + 0.6, iy + 0.145)
        via_stack(c, col[tn], iy, 4, 5)
    # the bottom plates joined in Metal5
    c.rect(L_M5, caps[0][1], caps[0][8] - 0.145, caps[-1][1], caps[0][8] + 0.145)
    # labels: ports as Metal3 pins on their first track, inner nets as Metal3 text
    seen = set()
    for key in sorted(by_track):
        net = key[2]
        if net in seen or (net not in PORTS and net not in INNER_LABELS):
            continue
        seen.add(net)
        x, ty = by_track[key][0], tracks[key]
        if net in PORTS:
            c.rect((30, 2), x - 0.145, ty - 0.145, x + 0.145, ty + 0.145)
            c.text((30, 2), x, ty, net)
        else:
            c.text((30, 25), x, ty, net)
    missing = [p for p in PORTS if p not in seen]
    assert not missing, missing


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dhalo_comparator.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    build(out)
    print("wrote", out)
