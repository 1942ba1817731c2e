# ------------------------------------------------------------------------------
# gen_trim.py   types out the lunagap_trim tap selector netlist
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

LEVELS = 7
TAPS = 2 ** LEVELS

REPO = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = REPO / "ip" / "lunagap_trim.spice"
SCRIPT_NAME = "lunagap/gen_trim.py"

RULE = "* " + "-" * 78

# Sizes and the reasons printed above each group. Figures are from
# bench/blocks/trim_block.sp at tt, slow_cold and fast_hot.
PASS_LENGTH = "0.45u"
PASS_WIDTH = ["2u", "4u", "4u", "4u", "4u", "4u", "4u"]
LEAF_REASON = [
    "w=2u l=0.45u. The leaves are the most numerous level, so they are half",
    "the width of the others, which takes a quarter off the tree's total",
    "width, junction capacitance and leakage. Minimum length for the least",
    "resistance.",
]
UPPER_REASON = [
    "w=4u l=0.45u on levels 1 to 6. With six levels the worst selected path",
    "was 4.77 kohm at fast_hot (code 63 with its tap at 1.3 V, trim_block.sp),",
    "3.7 % of the filter's 129 kohm first resistor at that corner",
    "(filter_block.sp), and the seventh level adds one more switch in series.",
]

INVERTER_NMOS = ("0.6u", "0.45u")
INVERTER_PMOS = ("1.5u", "0.45u")
INVERTER_REASON = [
    "Static levels, so near-minimum sizes. The pmos is 2.5 times wider to put",
    "the trip point near mid-supply. Out crosses mid-swing 0.67 us at most",
    "after a code edge starts (trim_block.sp, slow_cold).",
]

# Planned route lengths in um, from a leaf pitch of 3 um in one column of taps.
LEAF_PITCH_UM = 3.0
OUT_ROUTE_UM = TAPS * LEAF_PITCH_UM + 50.0
CODE_ROUTE_UM = TAPS * LEAF_PITCH_UM + 30.0
TAP_ROUTE_UM = 10.0


def wire_femtofarad(route_um):
    return max(2, round(0.1 * route_um))


def tree_node(level, index):
    """Name of the node driven by switch level `level - 1`."""
    if level == 0:
        return f"tap{index}"
    if level == LEVELS:
        return "out"
    return f"tree{level}_{index}"


def ruled_title(title):
    return [RULE, f"* {title}", RULE, ""]


def port_lines():
    ports = ["vdd", "vss"] + [f"code{bit}" for bit in range(LEVELS)]
    ports += [f"tap{index}" for index in range(TAPS)] + ["out"]
    lines = [".subckt lunagap_trim " + " ".join(ports[:8])]
    for start in range(8, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))
    return lines


def inverter_lines():
    lines = ruled_title("Code complements")
    lines += ["* " + text for text in INVERTER_REASON]
    wn, ln = INVERTER_NMOS
    wp, lp = INVERTER_PMOS
    for bit in range(LEVELS):
        code = f"code{bit}"
        bar = f"code{bit}_bar"
        lines.append(f"xinvp{bit:<4d} {bar:<10s} {code:<8s} vdd   vdd  "
                     f"sg13_hv_pmos  w={wp:<5s} l={lp}  ng=1")
        lines.append(f"xinvn{bit:<4d} {bar:<10s} {code:<8s} vss   vss  "
                     f"sg13_hv_nmos  w={wn:<5s} l={ln}  ng=1")
    lines.append("")
    return lines


def level_lines(level):
    count = TAPS >> level
    width = PASS_WIDTH[level]
    if level == 0:
        title = "Level 0, leaves on the taps, switched by code0"
        reason = LEAF_REASON
    else:
        title = f"Level {level}, switched by code{level}"
        reason = UPPER_REASON if level == 1 else []
    lines = ruled_title(title)
    lines += ["* " + text for text in reason]
    if level > 1:
        lines.append("* Sized as level 1.")
    for index in range(count):
        gate = f"code{level}" if index % 2 else f"code{level}_bar"
        source = tree_node(level, index)
        drain = tree_node(level + 1, index // 2)
        lines.append(f"xpass{level}_{index:<4d} {source:<9s} {gate:<10s} "
                     f"{drain:<9s} vss  sg13_hv_nmos  w={width:<3s} "
                     f"l={PASS_LENGTH}  ng=1")
    lines.append("")
    return lines


def wire_lines():
    lines = ruled_title("Wire loads")
    lines.append(f"* 0.1 fF per um of planned route and 2 fF at least, "
                 f"leaf pitch {LEAF_PITCH_UM:g} um")
    for index in range(TAPS):
        net = f"tap{index}"
        lines.append(f"cw_{net:<12s} {net:<12s} vss  "
                     f"{wire_femtofarad(TAP_ROUTE_UM)}f")
    for level in range(1, LEVELS):
        route = (2 ** level) * LEAF_PITCH_UM + 5.0
        for index in range(TAPS >> level):
            net = tree_node(level, index)
            lines.append(f"cw_{net:<12s} {net:<12s} vss  "
                         f"{wire_femtofarad(route)}f")
    for bit in range(LEVELS):
        for net in (f"code{bit}", f"code{bit}_bar"):
            lines.append(f"cw_{net:<12s} {net:<12s} vss  "
                         f"{wire_femtofarad(CODE_ROUTE_UM)}f")
    lines.append(f"cw_{'out':<12s} {'out':<12s} vss  "
                 f"{wire_femtofarad(OUT_ROUTE_UM)}f")
    lines.append("")
    return lines


def netlist():
    lines = [
        RULE,
        f"* lunagap_trim.spice   {TAPS}-tap selector, binary nmos pass-gate tree",
        RULE,
        f"* Generated by {SCRIPT_NAME}. Edit the script and run it again.",
        "",
    ]
    lines += port_lines()
    lines.append("")
    lines += inverter_lines()
    for level in range(LEVELS):
        lines += level_lines(level)
    lines += wire_lines()
    lines.append(".ends lunagap_trim")
    return "\n".join(lines) + "\n"


def write_or_check(cell, default, text, argv=None):
    """Command line of a netlist generator: write the netlist, or with --check
    compare the file with it."""
    parser = argparse.ArgumentParser(description=f"Write the {cell} netlist.")
    parser.add_argument("output", nargs="?", default=str(default),
                        help=f"netlist to write (default: ip/{cell}.spice)")
    parser.add_argument("--check", action="store_true",
                        help="compare the file with the generated text, "
                             "write nothing")
    args = parser.parse_args(argv)
    output = pathlib.Path(args.output)

    if args.check:
        if not output.is_file():
            print(f"error: {output} does not exist", file=sys.stderr)
            return 1
        if output.read_text() != text:
            print(f"error: {output} differs from the generated netlist",
                  file=sys.stderr)
            return 1
        print(f"{output} is up to date")
        return 0

    if not output.parent.is_dir():
        print(f"error: folder {output.parent} does not exist", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {output}")
    return 0


def main(argv=None):
    return write_or_check("lunagap_trim", DEFAULT_OUTPUT, netlist(), argv)


if __name__ == "__main__":
    sys.exit(main())
