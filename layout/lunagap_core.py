# ------------------------------------------------------------------------------
# lunagap_core.py   KLayout drawing of the lunagap core
# ------------------------------------------------------------------------------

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

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lunagap_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width=0.4):
    """Straight horizontal or vertical wire between two centre points."""
    half = width / 2
    rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, low, high):
    """Via stack from metal number low up to metal number high, centred on x, y."""
    for level in range(low, high):
        rect(CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        rect(METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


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
# Q1 at the centre of a 3 by 3 block of Q2, Q3 in a block of two rows beside
# it, and a ring of dummies with C, B and E shorted to vss around both.

assert Q2_UNITS == 8, "the 3 by 3 array holds Q1 and eight Q2 units"
NPN_PITCH_X = 6.3
NPN_PITCH_Y = 6.71
NPN_NETS = ["c1", "vss", "c2", "e2", "x", "b3"]
q3_columns = (Q3_UNITS + 1) // 2
npn_columns = 6 + q3_columns
npn_map = [["d"] * npn_columns for _ in range(5)]
for row in (1, 2, 3):
    for column in (1, 2, 3):
        npn_map[row][column] = "q1" if (row, column) == (2, 2) else "q2"
for unit in range(Q3_UNITS):
    npn_map[1 + unit // q3_columns][5 + unit % q3_columns] = "q3"

# terminal nets of each kind: collector, base, emitter
NPN_TERMINALS = {"q1": ("c1", "c1", "vss"), "q2": ("c2", "c2", "e2"),
                 "q3": ("x", "b3", "vss"), "d": ("vss", "vss", "vss")}


def track_y(row, net):
    return row * NPN_PITCH_Y - 2.75 + 1.1 * NPN_NETS.index(net)


tracks = {}


def stub(x, y, row, net):
    """Metal2 from a terminal at x, y to the row's Metal3 track of its net."""
    wire("Metal2", x, y, x, track_y(row, net))
    via(x, track_y(row, net), 2, 3)
    tracks[row, net] = min(x, tracks.get((row, net), x))


def npn_unit(kind, row, column):
    x, y = column * NPN_PITCH_X, row * NPN_PITCH_Y
    place(npn, x, y)
    collector, base, emitter = NPN_TERMINALS[kind]

    # collector and base bars led out sideways on Metal1
    rect("Metal1", x + 0.8, y + 1.01, x + 1.8, y + 1.25)
    if kind == "d":
        rect("Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
    elif collector == base:
        rect("Metal1", x + 0.8, y - 1.26, x + 1.8, y - 1.02)
        rect("Metal1", x + 1.4, y - 1.26, x + 1.8, y + 1.25)
    else:
        rect("Metal1", x - 1.8, y - 1.26, x - 0.8, y - 1.02)
        via(x - 1.6, y - 1.14, 1, 2)
        stub(x - 1.6, y - 1.14, row, base)
    via(x + 1.6, y + 1.13, 1, 2)
    stub(x + 1.6, y + 1.13, row, collector)

    # emitter, on Metal2 in the kit cell
    if kind != "d":
        stub(x, y, row, emitter)


for row, kinds in enumerate(npn_map):
    for column, kind in enumerate(kinds):
        npn_unit(kind, row, column)

# Metal3 tracks from the leftmost terminal of their net to Metal4 buses on the right
npn_left = -NPN_PITCH_X / 2
npn_right = (npn_columns - 0.5) * NPN_PITCH_X
npn_bus = {net: npn_right + 1.0 + 1.0 * index for index, net in enumerate(NPN_NETS)}
for (row, net), x in tracks.items():
    wire("Metal3", x, track_y(row, net), npn_bus[net], track_y(row, net), 0.5)
    via(npn_bus[net], track_y(row, net), 3, 4)
for net, bus_x in npn_bus.items():
    rows = [row for row, name in tracks if name == net]
    wire("Metal4", bus_x, track_y(min(rows), net), bus_x, track_y(max(rows), net), 0.5)

# substrate ties above and below, on vss
npn_bottom = -3.13 - 1.0
npn_top = (len(npn_map) - 1) * NPN_PITCH_Y + 3.58 + 1.0
for y in (npn_bottom - 0.78, npn_top):
    ptap(npn_left, y, npn_bus["vss"] + 0.4, y + 0.78)
    via(npn_bus["vss"], y + 0.39, 1, 4)
wire("Metal4", npn_bus["vss"], npn_bottom - 0.39, npn_bus["vss"], npn_top + 0.39, 0.5)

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


def resistor_array(card, chains, width, x0, y0, pitch_x, pitch_y, ring=1):
    """Draw the array. Return the heads where each unit is entered and left, and
    each chain's two ends led out to its side tracks on Metal3."""
    cell, w, l = rppd(card)
    rows, total = interleave(chains, width)
    head = {"bottom": -0.28, "top": l + 0.28}
    used, entries, exits, ends = set(), {}, {}, {}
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
            columns = range(1, count + 1) if chain_row % 2 == 0 else range(width, width - count, -1)
            for unit, column in enumerate(columns):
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
        track = {0: x0 + (width + 1) * pitch_x + w + 1.0 + 0.8 * index,
                 1: x0 - 1.0 - 0.8 * index}
        sides = [track[row % 2] for row in range(len(rows[name]))]
        for chain_row in range(len(rows[name]) - 1):
            last = firsts[chain_row + 1] - 1
            for hx, hy in (exits[name][last], entries[name][last + 1]):
                via(hx, hy, 1, 2)
                wire("Metal2", hx, hy, sides[chain_row], hy)
                via(sides[chain_row], hy, 2, 3)
            wire("Metal3", sides[chain_row], exits[name][last][1],
                 sides[chain_row], entries[name][last + 1][1])
        ends[name] = []
        for (hx, hy), side in ((entries[name][0], track[1]), (exits[name][-1], sides[-1])):
            via(hx, hy, 1, 2)
            wire("Metal2", hx, hy, side, hy)
            via(side, hy, 2, 3)
            ends[name].append((side, hy))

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
    return entries, exits, ends


array_x, array_y = 80.0, -4.0
array_entries, _, array_ends = resistor_array(
    UNIT, [("r1", R1_UNITS), ("r2", R2A_UNITS + STRING_UNITS)], 16, array_x, array_y, 2.9, 2.4)

# R3's strips hang down from a fixed top, so a longer segment grows into the
# free space below the core instead of across the mirror.
r3_length = rppd(R3_SEGMENT)[2]
_, _, r3_array_ends = resistor_array(R3_SEGMENT, [("r3", R3_SEGMENTS)], R3_SEGMENTS,
                                     58.0, 37.1 - r3_length, 1.4, 0.0, ring=0)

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
out_x = {"c1": [npn_bus["c1"]], "c2": [npn_bus["c2"]], "top": [array_ends["r2"][1][0]]}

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
    out_x[DRAIN_NET[name]].append(cascode_drain)
    strap(cascode_drain, cascode_y, cascode_y + 10, OUT_Y[DRAIN_NET[name]])
    via(cascode_drain, OUT_Y[DRAIN_NET[name]], 2, 3)

# cascode bias, xm_b under xm_cb in the well
bias_x = mirror_x + len(MIRROR) * mirror_pitch + 2.0
nmos_x = bias_x + 15.0
xm_b_source, xm_b_drain, gate = mos("pmosHV", 2, 4, bias_x, mirror_y, "bottom")
wire("Metal1", bias_x + 2.34, gate, bias_x + 2.34, pgate_y)
strap(xm_b_source, mirror_y, mirror_y + 2, vdd_y)
xm_cb_source, xm_cb_drain, gate = mos("pmosHV", 2, 10, bias_x, cascode_y, "top")
strap(xm_cb_source, cascode_y, cascode_y + 2, vdd_y)
rect("Metal1", xm_cb_drain - 0.18, cascode_y + 2, xm_cb_drain + 0.18, gate + 0.27)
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

# output buses across the cascode row
for net, y in OUT_Y.items():
    wire("Metal3", min(out_x[net]), y, max(out_x[net]), y)

# well, thick oxide and well ties; the upper tie meets the vdd rail only at its
# left end, so the cascode drains can cross it on Metal2
well_right = bias_x + 12.0
rect("NWell", mirror_x - 2.8, vdd_y - 1.2, well_right, tie_y + 1.2)
rect("ThickGateOx", mirror_x - 3.0, vdd_y - 1.4, well_right + 0.2, tie_y + 1.4)
rect("ThickGateOx", nmos_x - 0.6, mirror_y - 1.6, nmos_x + 13.0, mirror_y + 9.6)
for y in (vdd_y, tie_y):
    place(pcell("ntap1", w=f"{well_right - mirror_x + 0.6:.2f}u", l="1u"), mirror_x - 1.6, y - 0.5)
    via(mirror_x - 1.2, y, 1, 2)
wire("Metal2", mirror_x - 1.2, vdd_y, well_right - 1.0, vdd_y, 0.6)
wire("Metal2", mirror_x - 1.2, vdd_y, mirror_x - 1.2, tie_y, 0.6)
for x in range(int(mirror_x), int(well_right - 2), 2):
    via(x + 0.5, vdd_y, 1, 2)

# substrate tie beside the NMOS
ptap(nmos_x + 11.6, mirror_y - 1.0, nmos_x + 12.6, mirror_y + 9.0)
for y in (mirror_y + 1.0, mirror_y + 6.96):
    wire("Metal1", xn_s_source, y, nmos_x + 12.1, y)

# ------------------------------------------------------------------------------
# Wiring between the arrays
# ------------------------------------------------------------------------------
# Metal5 runs across in channels below and above the arrays, Metal3 and Metal4
# run up and down.

CHANNEL = {"e2": -8.0, "x": -9.0, "b3": -10.0}
for net, y in CHANNEL.items():
    wire("Metal4", npn_bus[net], track_y(1, net), npn_bus[net], y, 0.5)
    via(npn_bus[net], y, 4, 5)
for net, (x, y) in (("e2", array_ends["r1"][0]), ("x", array_ends["r2"][0]), ("x", r3_array_ends["r3"][0]),
                    ("b3", r3_array_ends["r3"][1])):
    wire("Metal3", x, y, x, CHANNEL[net])
    via(x, CHANNEL[net], 3, 5)
wire("Metal5", npn_bus["e2"], CHANNEL["e2"], array_ends["r1"][0][0], CHANNEL["e2"], 0.5)
wire("Metal5", npn_bus["x"], CHANNEL["x"], array_ends["r2"][0][0], CHANNEL["x"], 0.5)
wire("Metal5", npn_bus["b3"], CHANNEL["b3"], r3_array_ends["r3"][1][0], CHANNEL["b3"], 0.5)

# R1 to vss over the top of the arrays
vss_y = mirror_y - 8.0
x, y = array_ends["r1"][1]
wire("Metal3", x, y, x, vss_y)
via(x, vss_y, 3, 5)
wire("Metal5", npn_bus["vss"], vss_y, x, vss_y, 0.5)
via(npn_bus["vss"], vss_y, 4, 5)
wire("Metal4", npn_bus["vss"], npn_top, npn_bus["vss"], vss_y, 0.5)

# NMOS ties down to the same rail
via(nmos_x + 12.1, mirror_y + 4.0, 1, 4)
wire("Metal4", nmos_x + 12.1, mirror_y + 4.0, nmos_x + 12.1, vss_y, 0.5)
via(nmos_x + 12.1, vss_y, 4, 5)
wire("Metal5", x, vss_y, nmos_x + 12.1, vss_y, 0.5)

# collectors of Q1 and Q2 up to the cascode drains
for net in ("c1", "c2"):
    wire("Metal4", npn_bus[net], track_y(1, net), npn_bus[net], OUT_Y[net], 0.5)
    via(npn_bus[net], OUT_Y[net], 3, 4)

# string top up to the output cascodes
x, y = array_ends["r2"][1]
wire("Metal3", x, y, x, vss_y - 2.0)
via(x, vss_y - 2.0, 3, 4)
wire("Metal4", x, vss_y - 2.0, x, OUT_Y["top"], 0.5)
via(x, OUT_Y["top"], 3, 4)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin("vdd", "Metal2", mirror_x, vdd_y)
pin("vss", "Metal5", npn_bus["vss"], vss_y)
pin("pgate", "Metal1", mirror_x + mirror_pitch + 5.34, pgate_y)
pin("pcas", "Metal1", mirror_x + mirror_pitch + 11.72, pcas_y)
for net in ("c1", "c2", "top"):
    pin(net, "Metal3", min(out_x[net]), OUT_Y[net])
for tap in range(STRING_UNITS):
    pin(f"tap{tap}", "Metal1", *array_entries["r2"][R2A_UNITS + tap], size=0.3)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
