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
NPN_NETS = ["vss", "c1", "c2", "e2", "x", "b3"]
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
        wire("Metal2", x - 1.6, y - 1.14, x - 1.6, track_y(row, base))
        via(x - 1.6, track_y(row, base), 2, 3)
    via(x + 1.6, y + 1.13, 1, 2)
    wire("Metal2", x + 1.6, y + 1.13, x + 1.6, track_y(row, collector))
    via(x + 1.6, track_y(row, collector), 2, 3)

    # emitter, on Metal2 in the kit cell
    if kind != "d":
        wire("Metal2", x, y, x, track_y(row, emitter))
        via(x, track_y(row, emitter), 2, 3)


for row, kinds in enumerate(npn_map):
    for column, kind in enumerate(kinds):
        npn_unit(kind, row, column)

# one Metal3 track a net in every row, joined by Metal4 buses on the right
npn_left = -NPN_PITCH_X / 2
npn_right = (npn_columns - 0.5) * NPN_PITCH_X
npn_bus = {net: npn_right + 1.0 + 1.0 * index for index, net in enumerate(NPN_NETS)}
for net, bus_x in npn_bus.items():
    for row in range(len(npn_map)):
        wire("Metal3", npn_left, track_y(row, net), bus_x, track_y(row, net), 0.5)
        via(bus_x, track_y(row, net), 3, 4)
    wire("Metal4", bus_x, track_y(0, net), bus_x, track_y(len(npn_map) - 1, net), 0.5)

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
        for chain_row, row in enumerate(rows[name]):
            count = min(width, units - chain_row * width)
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
            last = (chain_row + 1) * width - 1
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

    # dummy ring and the gaps of short rows
    for row in range(total + 2 * ring):
        for column in range(width + 2):
            if (row, column) not in used:
                x, y = x0 + column * pitch_x, y0 + row * pitch_y
                place(cell, x, y)
                rect("Metal1", x + 0.02, y - 0.43, x + w - 0.02, y + l + 0.43)
    return entries, exits, ends


r_x0, r_y0 = 80.0, -4.0
r_entries, r_exits, r_ends = resistor_array(
    UNIT, [("r1", R1_UNITS), ("r2", R2A_UNITS + STRING_UNITS)], 16, r_x0, r_y0, 2.9, 2.4)
for tap in range(STRING_UNITS):
    pin(f"tap{tap}", "Metal1", *r_entries["r2"][R2A_UNITS + tap], size=0.3)
pin("top", "Metal1", *r_exits["r2"][-1], size=0.3)

_, _, r3_ends = resistor_array(R3_SEGMENT, [("r3", R3_SEGMENTS)], R3_SEGMENTS,
                               58.0, -2.0, 1.4, 0.0, ring=0)

# ------------------------------------------------------------------------------
# Wiring between the arrays
# ------------------------------------------------------------------------------
# Metal5 runs across in channels below and above the arrays, Metal3 and Metal4
# run up and down.

CHANNEL = {"e2": -8.0, "x": -9.0, "b3": -10.0}
for net, y in CHANNEL.items():
    wire("Metal4", npn_bus[net], track_y(0, net), npn_bus[net], y, 0.5)
    via(npn_bus[net], y, 4, 5)
for net, (x, y) in (("e2", r_ends["r1"][0]), ("x", r_ends["r2"][0]), ("x", r3_ends["r3"][0]),
                    ("b3", r3_ends["r3"][1])):
    wire("Metal3", x, y, x, CHANNEL[net])
    via(x, CHANNEL[net], 3, 5)
wire("Metal5", npn_bus["e2"], CHANNEL["e2"], r_ends["r1"][0][0], CHANNEL["e2"], 0.5)
wire("Metal5", npn_bus["x"], CHANNEL["x"], r_ends["r2"][0][0], CHANNEL["x"], 0.5)
wire("Metal5", npn_bus["b3"], CHANNEL["b3"], r3_ends["r3"][1][0], CHANNEL["b3"], 0.5)

# R1 to vss over the top of the arrays
vss_y = r_y0 + 60.0
x, y = r_ends["r1"][1]
wire("Metal3", x, y, x, vss_y)
via(x, vss_y, 3, 5)
wire("Metal5", npn_bus["vss"], vss_y, x, vss_y, 0.5)
via(npn_bus["vss"], vss_y, 4, 5)
wire("Metal4", npn_bus["vss"], npn_top, npn_bus["vss"], vss_y, 0.5)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for net in ("vss", "c1", "c2"):
    pin(net, "Metal4", npn_bus[net], track_y(0, net))

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
