# ------------------------------------------------------------------------------
# lunagap_core.py   KLayout drawing of the lunagap core
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import sys

import pya

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lunagap.gen_blocks import (Q2_UNITS, Q3_UNITS, R1_UNITS, R2A_UNITS,  # noqa: E402
                                R3_SEGMENT, R3_SEGMENTS, STRING_UNITS, UNIT)

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
OUT = ROOT / "build" / "layout" / "lunagap_core.gds"
PATHS = ROOT / "build" / "layout" / "lunagap_core_paths.json"

# ------------------------------------------------------------------------------
# Layers and drawing helpers
# ------------------------------------------------------------------------------

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# cut 0.19 um at the 0.22 um space of V1.b; no array exceeds three cuts in both
# directions, so the wider space of V1.b1 never applies
CUT_PITCH = 0.41
CUT_HALF  = 0.095
ENCLOSURE = 0.05

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lunagap_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# drawn shapes of each current path, with the share of the path current each carries
paths = {}


def record(path, share, **element):
    if path:
        paths.setdefault(path, []).append(dict(element, share=round(share, 4)))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width=0.4, path=None, share=1.0):
    """Straight horizontal or vertical wire between two centre points."""
    half = width / 2
    rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    record(path, share, layer=name, length=round(abs(x2 - x1) + abs(y2 - y1), 3), width=width)


def via(x, y, low, high, columns=1, rows=1, path=None, share=1.0):
    """Via stack from metal number low up to metal number high, centred on x, y,
    with an array of columns by rows cuts on every level."""
    span_x = (columns - 1) * CUT_PITCH / 2
    span_y = (rows - 1) * CUT_PITCH / 2
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx = x - span_x + column * CUT_PITCH
                cy = y - span_y + row * CUT_PITCH
                rect(CUTS[level - 1], cx - CUT_HALF, cy - CUT_HALF, cx + CUT_HALF, cy + CUT_HALF)
        record(path, share, layer=CUTS[level - 1], cuts=columns * rows)
    half_x = max(0.2, span_x + CUT_HALF + ENCLOSURE)
    half_y = max(0.2, span_y + CUT_HALF + ENCLOSURE)
    for level in range(low, high + 1):
        rect(METALS[level - 1], x - half_x, y - half_y, x + half_x, y + half_y)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def pin(name, metal, x, y, size=0.4):
    number = LAYERS[metal][0]
    half = size / 2
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - half, y - half, x + half, y + half))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

sys.path += [str(KIT / "libs.tech" / "klayout" / "python"),
             str(KIT / "libs.tech" / "klayout" / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def ptap(x1, y1, x2, y2):
    place(pcell("ptap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u"), x1, y1)


library = pya.Layout()
library.read(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))

# ------------------------------------------------------------------------------
# Bipolar array
# ------------------------------------------------------------------------------
# Q1 at the centre of a 3 by 3 block of Q2, Q3 in rows 1 and 3 beside it, and
# a ring of dummies with C, B and E shorted to vss around both. The emitters
# of Q1 (e1) and Q3 (e3) are vss, drawn apart to meet R1's foot at one point.

assert Q2_UNITS == 8, "the 3 by 3 array holds Q1 and eight Q2 units"
assert Q3_UNITS == 4, "Q3 fills two columns of rows 1 and 3"
NPN_PITCH_X = 6.3
NPN_PITCH_Y = 6.71
npn_columns = 8
npn_map = [["d"] * npn_columns for _ in range(5)]
for row in (1, 2, 3):
    for column in (1, 2, 3):
        npn_map[row][column] = "q1" if (row, column) == (2, 2) else "q2"
for row in (1, 3):
    for column in (5, 6):
        npn_map[row][column] = "q3"

# terminal nets of each kind: collector, base, emitter
NPN_TERMINALS = {"q1": ("c1", "c1", "e1"), "q2": ("c2", "c2", "e2"),
                 "q3": ("x", "b3", "e3"), "d": ("vss", "vss", "vss")}

# Metal3 track slot of each net in a row; nets that share a slot never share a row
SLOT        = {"c1": 0, "e3": 0, "vss": 1, "c2": 2, "e2": 3, "e1": 4.4, "x": 4, "b3": 5}
TRACK_WIDTH = {"c1": 0.7, "e3": 0.85, "vss": 0.5, "c2": 0.7, "e2": 0.85, "e1": 1.4,
               "x": 0.85, "b3": 0.5}
UNITS_ON    = {"e2": Q2_UNITS, "c2": Q2_UNITS, "x": Q3_UNITS, "e3": Q3_UNITS, "e1": 1, "c1": 1}


def track_y(row, net):
    return row * NPN_PITCH_Y - 2.75 + 1.1 * SLOT[net]


def track_rows(net):
    return 1 if TRACK_WIDTH[net] < 0.7 else 2


tracks = {}


def stub(x, y, row, net, width, columns):
    """Metal2 from a terminal at x, y to the row's Metal3 track of its net."""
    path = net if net in UNITS_ON else None
    share = 1 / UNITS_ON.get(net, 1)
    wire("Metal2", x, y, x, track_y(row, net), width, path=path, share=share)
    via(x, track_y(row, net), 2, 3, columns, track_rows(net), path=path, share=share)
    tracks[row, net] = min(x, tracks.get((row, net), x))


def npn_unit(kind, row, column):
    x, y = column * NPN_PITCH_X, row * NPN_PITCH_Y
    place(npn, x, y)
    collector, base, emitter = NPN_TERMINALS[kind]

    # collector and base bars led out sideways on Metal1
    rect("Metal1", x + 0.8, y + 1.01, x + 2.0, y + 1.25)
    if kind == "d":
        rect("Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
    elif collector == base:
        rect("Metal1", x + 0.8, y - 1.26, x + 1.8, y - 1.02)
        rect("Metal1", x + 1.4, y - 1.26, x + 1.8, y + 1.25)
    else:
        rect("Metal1", x - 2.0, y - 1.26, x - 0.8, y - 1.02)
        via(x - 1.705, y - 1.14, 1, 2, 2)
        stub(x - 1.705, y - 1.14, row, base, 0.7, 2)
    via(x + 1.705, y + 1.13, 1, 2, 2, path=collector if kind != "d" else None,
        share=1 / UNITS_ON.get(collector, 1))
    stub(x + 1.705, y + 1.13, row, collector, 0.7, 2)

    # emitter, on Metal2 in the kit cell
    if kind != "d":
        stub(x, y, row, emitter, 1.2, 3)


for row, kinds in enumerate(npn_map):
    for column, kind in enumerate(kinds):
        npn_unit(kind, row, column)

# Buses on the right, vss nearest the array so that its tracks cross no other
# bus. e2 and x are Metal2, so R1's head and X reach them without a via.
npn_left = -NPN_PITCH_X / 2
npn_right = (npn_columns - 0.5) * NPN_PITCH_X
BUS_ORDER = ["vss", "b3", "c1", "c2", "e1", "e3", "x", "e2"]
BUS_WIDTH = {"vss": 0.6, "b3": 0.5, "c1": 1.2, "c2": 1.2, "e1": 1.2, "e3": 1.2, "x": 1.5,
             "e2": 1.5}
BUS_METAL = {net: "Metal2" if net in ("x", "e2") else "Metal4" for net in BUS_ORDER}
npn_bus, bus_x = {}, npn_right + 0.7
for net in BUS_ORDER:
    bus_x += BUS_WIDTH[net] / 2
    npn_bus[net] = round(bus_x, 3)
    bus_x += BUS_WIDTH[net] / 2 + 0.6
bus_span = {}


def track_share(net, row):
    units = sum(net in NPN_TERMINALS[kind] and kind != "d" for kind in npn_map[row])
    return units / UNITS_ON[net]


def extend(net, y):
    low, high = bus_span.get(net, (y, y))
    bus_span[net] = (min(low, y), max(high, y))


# Metal3 tracks from the leftmost terminal of their net to its bus
for (row, net), x in tracks.items():
    y = track_y(row, net)
    path = net if net in UNITS_ON else None
    share = track_share(net, row) if path else 1.0
    wire("Metal3", x, y, npn_bus[net], y, TRACK_WIDTH[net], path=path, share=share)
    if BUS_METAL[net] == "Metal2":
        via(npn_bus[net], y, 2, 3, 3, track_rows(net), path=path, share=share)
    else:
        via(npn_bus[net], y, 3, 4, 2, track_rows(net), path=path, share=share)
    extend(net, y)

# substrate ties above and below, on vss
npn_bottom = -3.13 - 1.0
npn_top = (len(npn_map) - 1) * NPN_PITCH_Y + 3.58 + 1.0
for y in (npn_bottom - 0.78, npn_top):
    ptap(npn_left, y, npn_bus["vss"] + 0.4, y + 0.78)
    via(npn_bus["vss"], y + 0.39, 1, 4, 2)
    extend("vss", y + 0.39)

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------
# Each row is one serpentine of rppd units joined head to head on Metal1. A
# chain runs through its rows in turn, left to right and back, and the rows are
# joined on Metal3 tracks at the sides. Dummy units ring the array and have
# their heads shorted.

def rppd(card):
    parameters = dict(item.split("=") for item in card.split()[1:])
    cell = pcell("rppd", w=parameters["w"], l=parameters["l"], b=int(parameters["b"]))
    return cell, float(parameters["w"].rstrip("u")), float(parameters["l"].rstrip("u"))


def interleave(chains, width):
    """Rows of each chain, the first chain spread evenly and symmetrically."""
    counts = [-(-units // width) for _, units in chains]
    total = sum(counts)
    first = {round((k + 0.5) * total / counts[0] - 0.5) for k in range(counts[0])}
    rows = {chains[0][0]: sorted(first)}
    if len(chains) > 1:
        rows[chains[1][0]] = [row for row in range(total) if row not in first]
    return rows, total


def end_via(x, y, path=None):
    """Via1 array of four by two cuts on a chain end of the main array, the
    second row outside the head, away from the body; return its centre."""
    bottom = abs((y - array_y + 0.28) % 2.4) < 0.01
    centre = y - CUT_PITCH / 2 if bottom else y + CUT_PITCH / 2
    via(x, centre, 1, 2, 4, 2, path=path)
    return centre


def resistor_array(card, chains, width, x0, y0, pitch_x, pitch_y, ring=1):
    """Draw the array. Return the heads where each unit is entered and left,
    and the x of the left side track of each chain."""
    cell, w, l = rppd(card)
    rows, total = interleave(chains, width)
    head = {"bottom": -0.28, "top": l + 0.28}
    columns = 4 if w >= 2 else 1
    used, entries, exits, left = set(), {}, {}, {}
    for index, (name, units) in enumerate(chains):
        entries[name], exits[name] = [], []

        # units shared evenly by the rows, the longer rows in the middle
        row_count = len(rows[name])
        short, extra = divmod(units, row_count)
        middle = sorted(range(row_count), key=lambda chain_row: abs(chain_row - (row_count - 1) / 2))
        counts = [short + (chain_row in middle[:extra]) for chain_row in range(row_count)]
        firsts = [sum(counts[:chain_row]) for chain_row in range(row_count)]
        for chain_row, row in enumerate(rows[name]):
            count = counts[chain_row]
            span = range(1, count + 1) if chain_row % 2 == 0 else range(width, width - count, -1)
            for unit, column in enumerate(span):
                x, y = x0 + column * pitch_x, y0 + (row + ring) * pitch_y
                used.add((row + ring, column))
                place(cell, x, y)
                entry, exit_ = ("bottom", "top") if unit % 2 == 0 else ("top", "bottom")
                entries[name].append((x + w / 2, y + head[entry]))
                exits[name].append((x + w / 2, y + head[exit_]))
                if unit > 0:
                    rect("Metal1", x + w / 2, y + head[entry] - 0.15,
                         exits[name][-2][0], y + head[entry] + 0.15)

        # row ends to the side tracks, each chain on a track of its own
        track = {0: x0 + (width + 1) * pitch_x + w + 1.0 + 1.2 * index,
                 1: x0 - 1.0 - 1.2 * index}
        left[name] = track[1]
        sides = [track[row % 2] for row in range(len(rows[name]))]
        for chain_row in range(len(rows[name]) - 1):
            last = firsts[chain_row + 1] - 1
            for hx, hy in (exits[name][last], entries[name][last + 1]):
                via(hx, hy, 1, 2, columns)
                wire("Metal2", hx, hy, sides[chain_row], hy)
                via(sides[chain_row], hy, 2, 3, 2)
            wire("Metal3", sides[chain_row], exits[name][last][1],
                 sides[chain_row], entries[name][last + 1][1], 0.7)

    # Dummies: heads shorted, joined to their dummy neighbours, and tied to the
    # substrate through a ptap1 under the first of each group in the bottom row.
    dummies = {(row, column) for row in range(total + 2 * ring)
               for column in range(width + 2)} - used
    for row, column in dummies:
        x, y = x0 + column * pitch_x, y0 + row * pitch_y
        place(cell, x, y)
        rect("Metal1", x + 0.02, y - 0.43, x + w - 0.02, y + l + 0.43)
        if (row, column + 1) in dummies:
            rect("Metal1", x + w / 2, y - 0.43, x + pitch_x + w / 2, y + l + 0.43)
        if (row + 1, column) in dummies:
            rect("Metal1", x + 0.02, y + l / 2, x + w - 0.02, y + pitch_y + l / 2)
        if row == 0 and (row, column - 1) not in dummies:
            ptap(x + w / 2 - 0.39, y - 1.8, x + w / 2 + 0.39, y - 1.02)
            rect("Metal1", x + w / 2 - 0.2, y - 1.6, x + w / 2 + 0.2, y - 0.43)
    return entries, exits, left


array_x, array_y, array_width = 66.0, -4.0, 16
array_entries, array_exits, array_left = resistor_array(
    UNIT, [("r1", R1_UNITS), ("r2", R2A_UNITS + STRING_UNITS)], array_width,
    array_x, array_y, 2.9, 2.4)

# R3 in two rows beside the mirror; its taps carry no current but IB3
r3_x, r3_y, r3_width = 128.0, -2.0, -(-R3_SEGMENTS // 2)
r3_length = rppd(R3_SEGMENT)[2]
r3_entries, r3_exits, r3_left = resistor_array(
    R3_SEGMENT, [("r3", R3_SEGMENTS)], r3_width, r3_x, r3_y, 1.4, r3_length + 1.9, ring=0)

# ------------------------------------------------------------------------------
# Mirror, cascodes and cascode bias
# ------------------------------------------------------------------------------
# The mirror units and their cascodes form two rows, each cascode above its
# mirror unit with its source strip over the mirror unit's drain strip. A
# dummy column with every terminal on vdd closes each end of the rows.

def mos(model, w, l, x, y, gate):
    """Place an sg13_hv transistor with a gate pad on the given side; return
    the centres of its left and right strips and of its gate strip."""
    place(pcell(model, w=f"{w}u", l=f"{l}u", ng=1), x, y)
    left, right = x + 0.15, x + l + 0.53
    for strip in (left, right):
        rect("Metal1", strip - 0.18, y, strip + 0.18, y + w)
    # one contact row 0.9 um from Activ
    pad = y - 0.98 if gate == "bottom" else y + w + 0.98
    rect("GatPoly", x + 0.34, pad - 0.23, x + l + 0.34, pad + 0.23)
    rect("GatPoly", x + 0.34, pad, x + l + 0.34, y + w / 2)
    contact = x + 0.59
    while contact <= x + l + 0.1:
        rect("Cont", contact - 0.08, pad - 0.08, contact + 0.08, pad + 0.08)
        contact += 0.5
    rect("Metal1", x + 0.34, pad - 0.27, x + l + 0.34, pad + 0.27)
    return left, right, pad


def strap(x, y1, y2, to):
    """Metal2 over a source or drain strip, from its vias to the height to."""
    y = y1 + 0.5
    while y < y2 - 0.3:
        via(x, y, 1, 2)
        y += 1.5
    wire("Metal2", x, min(y1 + 0.5, to), x, max(y2 - 0.5, to))


MIRROR = ["dummy", "o1", "o2", "c1", "c2", "o3", "o4", "dummy"]
DRAIN_NET = {"c1": "c1", "c2": "c2", "o1": "top", "o2": "top", "o3": "top", "o4": "top"}
mirror_x, mirror_y, mirror_pitch = 0.0, 64.0, 12.0
cascode_y = mirror_y + 11.3
vdd_y = mirror_y - 3.0
pgate_y = mirror_y - 1.8
pcas_y = cascode_y + 11.8
tie_y = pcas_y + 1.4
OUT_Y = {"top": tie_y + 2.0, "c2": tie_y + 3.0, "c1": tie_y + 4.0}
out_x = {"c1": [npn_bus["c1"]], "c2": [npn_bus["c2"]], "top": []}

for index, name in enumerate(MIRROR):
    x = mirror_x + index * mirror_pitch
    source, drain, gate = mos("pmosHV", 10, 10, x, mirror_y, "bottom")
    _, cascode_drain, cascode_gate = mos("pmosHV", 10, 2, x + 10.38, cascode_y, "top")
    rect("Metal1", drain - 0.18, mirror_y + 10, drain + 0.18, cascode_y)
    strap(source, mirror_y, mirror_y + 10, vdd_y)
    if name == "dummy":
        rect("Metal1", source - 0.18, gate - 0.27, drain + 0.18, mirror_y)
        rect("Metal1", drain - 0.18, cascode_y + 10, cascode_drain + 0.18, cascode_gate + 0.27)
        continue
    wire("Metal1", x + 5.34, gate, x + 5.34, pgate_y)
    wire("Metal1", x + 11.72, cascode_gate, x + 11.72, pcas_y)
    net = DRAIN_NET[name]
    out_x[net].append(cascode_drain)
    strap(cascode_drain, cascode_y, cascode_y + 10, OUT_Y[net])
    via(cascode_drain, OUT_Y[net], 2, 3, 2, 2, path=net, share=1 / (4 if net == "top" else 1))

# cascode bias, xm_b under xm_cb in the well
bias_x = mirror_x + len(MIRROR) * mirror_pitch + 2.0
nmos_x = bias_x + 15.0
xm_b_source, xm_b_drain, gate = mos("pmosHV", 2, 4, bias_x, mirror_y, "bottom")
wire("Metal1", bias_x + 2.34, gate, bias_x + 2.34, pgate_y)
strap(xm_b_source, mirror_y, mirror_y + 2, vdd_y)
xm_cb_source, xm_cb_drain, gate = mos("pmosHV", 1.25, 10, bias_x, cascode_y, "top")
strap(xm_cb_source, cascode_y, cascode_y + 1.25, vdd_y)
rect("Metal1", xm_cb_drain - 0.18, cascode_y + 1.25, xm_cb_drain + 0.18, gate + 0.27)
rect("Metal1", bias_x + 10.0, gate - 0.27, xm_cb_drain + 0.18, gate + 0.27)
wire("Metal1", bias_x + 5.34, gate, bias_x + 5.34, pcas_y)

# xn_s and xn_b share one gate strip between them
xn_s_drain, xn_s_source, gate = mos("nmosHV", 2, 10, nmos_x, mirror_y, "top")
xn_b_drain, _, _ = mos("nmosHV", 2, 10, nmos_x, mirror_y + 5.96, "bottom")
rect("Metal1", xn_b_drain - 0.18, gate - 0.27, nmos_x + 10.34, mirror_y + 5.25)
rect("Metal1", xn_b_drain - 0.18, mirror_y + 5.0, xn_b_drain + 0.18, mirror_y + 5.96)

# pgate and pcas buses
wire("Metal1", mirror_x + mirror_pitch + 5.34, pgate_y, bias_x + 2.34, pgate_y)
wire("Metal1", mirror_x + mirror_pitch + 11.72, pcas_y, bias_x + 5.34, pcas_y)

# nbc on Metal2, pcas down to xn_s on Metal3
for x, y in ((xm_b_drain, mirror_y + 1.0), (xn_b_drain, mirror_y + 7.46)):
    via(x, y, 1, 2)
wire("Metal2", xm_b_drain, mirror_y + 1.0, xm_b_drain, mirror_y + 7.46)
wire("Metal2", xm_b_drain, mirror_y + 7.46, xn_b_drain, mirror_y + 7.46)
via(bias_x + 5.34, pcas_y, 1, 3)
via(xn_s_drain, mirror_y + 1.0, 1, 3)
wire("Metal3", bias_x + 5.34, pcas_y, bias_x + 5.34, mirror_y + 1.0)
wire("Metal3", bias_x + 5.34, mirror_y + 1.0, xn_s_drain, mirror_y + 1.0)

# well, thick oxide and well ties; the upper tie meets the vdd rail only at its
# left end, so the cascode drains can cross it on Metal2
well_right = bias_x + 12.0
rect("NWell", mirror_x - 2.8, vdd_y - 1.2, well_right, tie_y + 1.2)
rect("ThickGateOx", mirror_x - 3.0, vdd_y - 1.4, well_right + 0.2, tie_y + 1.4)
rect("ThickGateOx", nmos_x - 0.6, mirror_y - 1.6, nmos_x + 13.0, mirror_y + 9.6)
for y in (vdd_y, tie_y):
    place(pcell("ntap1", w=f"{well_right - mirror_x + 0.6:.2f}u", l="1u"), mirror_x - 1.6, y - 0.5)
    via(mirror_x - 1.2, y, 1, 2, 1, 2)
wire("Metal2", mirror_x - 1.2, vdd_y, well_right - 1.0, vdd_y, 0.6)
wire("Metal2", mirror_x - 1.2, vdd_y, mirror_x - 1.2, tie_y, 0.6)
for x in range(int(mirror_x), int(well_right - 2), 2):
    via(x + 0.5, vdd_y, 1, 2)

# substrate tie beside the NMOS
ptap(nmos_x + 11.6, mirror_y - 1.0, nmos_x + 12.6, mirror_y + 9.0)
for y in (mirror_y + 1.0, mirror_y + 6.96):
    wire("Metal1", xn_s_source, y, nmos_x + 12.1, y)

# ------------------------------------------------------------------------------
# Chain ends and the vss star
# ------------------------------------------------------------------------------
# R1's head and X come in on Metal2 below the bipolar tracks. R1's foot is the
# vss star: Q1's emitter, Q3's emitters and the rest of vss each reach its
# Metal5 pad on a wire of their own.

def bus(net, y1, y2, share, path=True):
    wire(BUS_METAL[net], npn_bus[net], y1, npn_bus[net], y2, BUS_WIDTH[net],
         path=net if path else None, share=share)
    extend(net, y1)
    extend(net, y2)


# R1's head to the e2 bus; the bus carries the whole current below row 1
hx, hy = array_entries["r1"][0]
hy = end_via(hx, hy, path="e2")
wire("Metal2", hx, hy, npn_bus["e2"], hy, 2.0, path="e2")
bus("e2", hy, track_y(1, "e2"), 1.0)
bus("e2", track_y(1, "e2"), track_y(2, "e2"), 1 - track_share("e2", 1))
bus("e2", track_y(2, "e2"), track_y(3, "e2"), track_share("e2", 3))

# X: R2a's head to the x bus, and R3 straight onto the head's Metal2 so that
# only the head's cuts lie between R2a and R3
hx, x_y = array_entries["r2"][0]
x_y = end_via(hx, x_y, path="r2a_head")
x_head = hx
wire("Metal2", hx, x_y, npn_bus["x"], x_y, 1.2, path="x")
bus("x", x_y, track_y(1, "x"), 1.0)
bus("x", track_y(1, "x"), track_y(3, "x"), track_share("x", 3))
r3x, r3y = r3_entries["r3"][0]
via(r3x, r3y, 1, 5)
wire("Metal5", r3x, r3y, r3x, x_y)
wire("Metal5", r3x, x_y, x_head, x_y)
via(x_head, x_y, 2, 5)

# R1's foot, the star point on Metal5
px, py = array_exits["r1"][-1]
py = end_via(px, py, path="r1_foot")
via(px, py, 2, 5, 3, 3, path="r1_foot")

# Q1's emitter up its own bus and across on Metal5
bus("e1", track_y(2, "e1"), py, 1.0)
via(npn_bus["e1"], py, 4, 5, 3, 3, path="e1")
wire("Metal5", npn_bus["e1"], py, px, py, 2.0, path="e1")

# Q3's emitters and the dummy and tie bus, one Metal5 strip down into the star
e3_y = py + 3.2
bus("e3", track_y(1, "e3"), track_y(3, "e3"), track_share("e3", 3))
bus("e3", track_y(3, "e3"), e3_y, 1.0)
via(npn_bus["e3"], e3_y, 4, 5, 3, 2, path="e3")
bus("vss", bus_span["vss"][0], e3_y, 0.0, path=False)
via(npn_bus["vss"], e3_y, 4, 5, 1, 2)
wire("Metal5", npn_bus["vss"], e3_y, px, e3_y, 1.2)
record("e3", 1.0, layer="Metal5", length=round(px - npn_bus["e3"], 3), width=1.2)
wire("Metal5", px, e3_y, px, py, 1.2, path="e3")

# NMOS ties back to the star
tie_x = nmos_x + 12.1
wire("Metal5", px, py, tie_x, py, 1.2)
via(tie_x, py, 4, 5, 2, 2)
wire("Metal4", tie_x, py, tie_x, mirror_y + 4.0, 0.7)
via(tie_x, mirror_y + 4.0, 1, 4, 1, 2)

# remaining bus spans
low, high = bus_span["b3"]
wire("Metal4", npn_bus["b3"], low, npn_bus["b3"], high, BUS_WIDTH["b3"])
bus("c2", track_y(1, "c2"), track_y(2, "c2"), track_share("c2", 1))
bus("c2", track_y(2, "c2"), track_y(3, "c2"), 1 - track_share("c2", 3))

# collectors of Q1 and Q2 up to the cascode drains
for net in ("c1", "c2"):
    low = track_y(3 if net == "c2" else 2, net)
    bus(net, low, OUT_Y[net], 1.0)
    via(npn_bus[net], OUT_Y[net], 3, 4, 2, 2, path=net)

# string top up to the output cascodes, outside the array's side tracks
hx, hy = array_exits["r2"][-1]
hy = end_via(hx, hy, path="top")
top_x = array_x + (array_width + 1) * 2.9 + 2.0 + 1.0 + 2.4
out_x["top"].append(top_x)
wire("Metal2", hx, hy, top_x, hy, 1.2, path="top")
via(top_x, hy, 2, 4, 2, 2, path="top")
wire("Metal4", top_x, hy, top_x, OUT_Y["top"], 1.2, path="top")
via(top_x, OUT_Y["top"], 3, 4, 2, 2, path="top")

# output buses across the cascode row
for net, y in OUT_Y.items():
    wire("Metal3", min(out_x[net]), y, max(out_x[net]), y, 0.7, path=net)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin("vdd", "Metal2", mirror_x, vdd_y)
pin("vss", "Metal5", px, py)
pin("pgate", "Metal1", mirror_x + mirror_pitch + 5.34, pgate_y)
pin("pcas", "Metal1", mirror_x + mirror_pitch + 11.72, pcas_y)
for net in ("c1", "c2", "top"):
    pin(net, "Metal3", min(out_x[net]), OUT_Y[net])
for tap in range(STRING_UNITS):
    pin(f"tap{tap}", "Metal1", *array_entries["r2"][R2A_UNITS + tap], size=0.3)
pin("x", "Metal2", npn_bus["x"], x_y)
for tap in range(R3_SEGMENTS):
    pin(f"r3tap{tap + 1}", "Metal1", *r3_exits["r3"][tap], size=0.3)
pin("b3", "Metal4", npn_bus["b3"], bus_span["b3"][0])

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
PATHS.write_text(json.dumps(paths, indent=1) + "\n")
