# ------------------------------------------------------------------------------
# gen_r3sel.py   types out the lunagap_r3sel tap selector netlist
# ------------------------------------------------------------------------------

import pathlib
import sys

from lunagap.gen_trim import write_or_check

BITS = 5
TAPS = 2 ** BITS
LOWER_BITS = 2
LOWER_LINES = 2 ** LOWER_BITS
UPPER_LINES = TAPS // LOWER_LINES

REPO = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = REPO / "ip" / "lunagap_r3sel.spice"
SCRIPT_NAME = "lunagap/gen_r3sel.py"

RULE = "* " + "-" * 78

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

SWITCH_WIDTH = "18u"
SWITCH_LENGTH = "0.45u"
SWITCH_REASON = [
    "w=18u l=0.45u. The selected switch carries IB3 alone, up to 90 nA, so it",
    "must stay under 200 ohm to drop under 20 uV. At slow_cold it is 154 ohm",
    "and drops 12.8 uV at 83 nA in the 125 C pass, and 95 ohm at -40 C",
    "(r3sel_block.sp). The off switches have their gates at vss and the base",
    "at 0.55 V or more, so they leak through their junctions alone, 14.4 pA",
    "out of the base at fast_hot.",
]

# MIM bypass across R3, X (tap0) to the base, bottom plate on X
BYPASS_SIDE = "37u"
BYPASS_REASON = [
    "37u x 37u cap_cmim, about 2.05 pF, across the whole of R3. Q3 feeds its",
    "own base through R3 and the base capacitance, so X rings as the core",
    "starts. At r3code 31 it swung from 0.17 V to 1.62 V for some 6 us after",
    "the start-up had let go (startup deck, slow_cold, -40 C, 10 us ramp), and",
    "the capacitor leaves 0.98 V. It carries no DC current, so IB3 R3 and the",
    "curvature term are untouched.",
]
# Metal5 under the plate, 7.1 aF/um2 in the kit's extraction rules
BYPASS_PLATE_FF = 10

# Every gate uses the same unit widths, multiplied by the height of its own
# stack, so all gates trip near the inverter's point.
NMOS_UNIT = 0.6
PMOS_UNIT = 1.5
GATE_LENGTH = "0.45u"
GATE_REASON = [
    "Static levels, so near-minimum sizes. The unit nmos is 0.6u and the unit",
    "pmos 1.5u, 2.5 times wider to put the trip point near mid-supply. Series",
    "devices are widened by the height of their stack. The decoder draws",
    "12.4 nA at most, at fast_hot (r3sel_block.sp).",
]

# ------------------------------------------------------------------------------
# Planned routes
# ------------------------------------------------------------------------------

# Switches and their NOR gates in one column at a 3 um pitch, the predecoder at
# the column's foot next to the code pins.
SWITCH_PITCH_UM = 3.0
BASE_ROUTE_UM = TAPS * SWITCH_PITCH_UM + 20.0
LOWER_ROUTE_UM = TAPS * SWITCH_PITCH_UM + 10.0
UPPER_ROUTE_UM = LOWER_LINES * SWITCH_PITCH_UM + 10.0
CODE_ROUTE_UM = 60.0
SELECT_ROUTE_UM = 10.0
TAP_ROUTE_UM = 20.0


def wire_femtofarad(route_um):
    return max(2, round(0.1 * route_um))


def micron(value):
    return f"{value:g}u"


def ruled_title(title):
    return [RULE, f"* {title}", RULE, ""]


def code_net(bit, level):
    return f"r3code{bit}" if level else f"r3code{bit}_bar"


def lower_net(index):
    return f"lower{index}_bar"


def upper_net(index):
    return f"upper{index}_bar"


def select_net(index):
    return f"select{index}"


def device(name, drain, gate, source, body, kind, width, length=GATE_LENGTH):
    return (f"{name:<12s} {drain:<14s} {gate:<12s} {source:<14s} {body:<4s} "
            f"{kind}  w={width:<5s} l={length}  ng=1")


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

def inverter(name, output, data):
    return [device(f"x{name}p", output, data, "vdd", "vdd", "sg13_hv_pmos",
                   micron(PMOS_UNIT)),
            device(f"x{name}n", output, data, "vss", "vss", "sg13_hv_nmos",
                   micron(NMOS_UNIT))]


def nand(name, output, inputs):
    """Parallel pmos to vdd, series nmos from output down to vss."""
    height = len(inputs)
    lines = [device(f"x{name}p{index}", output, data, "vdd", "vdd",
                    "sg13_hv_pmos", micron(PMOS_UNIT))
             for index, data in enumerate(inputs)]
    nodes = [output] + [f"{name}_stack{index}" for index in range(1, height)]
    nodes.append("vss")
    for index, data in enumerate(inputs):
        lines.append(device(f"x{name}n{index}", nodes[index], data,
                            nodes[index + 1], "vss", "sg13_hv_nmos",
                            micron(NMOS_UNIT * height)))
    return lines


def nor(name, output, inputs):
    """Series pmos from vdd down to output, parallel nmos to vss."""
    height = len(inputs)
    nodes = ["vdd"] + [f"{name}_stack{index}" for index in range(1, height)]
    nodes.append(output)
    lines = []
    for index, data in enumerate(inputs):
        lines.append(device(f"x{name}p{index}", nodes[index + 1], data,
                            nodes[index], "vdd", "sg13_hv_pmos",
                            micron(PMOS_UNIT * height)))
    lines += [device(f"x{name}n{index}", output, data, "vss", "vss",
                     "sg13_hv_nmos", micron(NMOS_UNIT))
              for index, data in enumerate(inputs)]
    return lines


# ------------------------------------------------------------------------------
# Netlist sections
# ------------------------------------------------------------------------------

def port_lines():
    codes = [f"r3code{bit}" for bit in range(BITS)]
    lines = [".subckt lunagap_r3sel vdd vss " + " ".join(codes)]
    taps = [f"tap{index}" for index in range(TAPS)]
    for start in range(0, TAPS, 8):
        lines.append("+ " + " ".join(taps[start:start + 8]))
    lines.append("+ base")
    return lines


def complement_lines():
    lines = ruled_title("Code complements")
    lines += ["* " + text for text in GATE_REASON]
    for bit in range(BITS):
        lines += inverter(f"inv{bit}", code_net(bit, 0), code_net(bit, 1))
    lines.append("")
    return lines


def predecoder_lines():
    lines = ruled_title("Predecoder, active low")
    lines.append(f"* lower0_bar to lower{LOWER_LINES - 1}_bar decode "
                 f"r3code[{LOWER_BITS - 1}:0], NAND2")
    for index in range(LOWER_LINES):
        inputs = [code_net(bit, (index >> bit) & 1)
                  for bit in range(LOWER_BITS)]
        lines += nand(f"lower{index}", lower_net(index), inputs)
    lines.append("")
    lines.append(f"* upper0_bar to upper{UPPER_LINES - 1}_bar decode "
                 f"r3code[{BITS - 1}:{LOWER_BITS}], NAND3")
    for index in range(UPPER_LINES):
        inputs = [code_net(bit, (index >> (bit - LOWER_BITS)) & 1)
                  for bit in range(LOWER_BITS, BITS)]
        lines += nand(f"upper{index}", upper_net(index), inputs)
    lines.append("")
    return lines


def select_lines():
    lines = ruled_title("Select lines, NOR2 of the predecoded lines")
    for index in range(TAPS):
        inputs = [lower_net(index % LOWER_LINES),
                  upper_net(index // LOWER_LINES)]
        lines += nor(f"select{index}", select_net(index), inputs)
    lines.append("")
    return lines


def switch_lines():
    lines = ruled_title("Tap switches, tapK to base")
    lines += ["* " + text for text in SWITCH_REASON]
    for index in range(TAPS):
        lines.append(device(f"xswitch{index}", f"tap{index}",
                            select_net(index), "base", "vss", "sg13_hv_nmos",
                            SWITCH_WIDTH, SWITCH_LENGTH))
    lines.append("")
    return lines


def bypass_lines():
    lines = ruled_title("Bypass capacitor, tap0 to base")
    lines += ["* " + text for text in BYPASS_REASON]
    lines.append(f"xbypass      base           tap0         cap_cmim  "
                 f"w={BYPASS_SIDE} l={BYPASS_SIDE}")
    lines.append("")
    return lines


def wire_lines():
    lines = ruled_title("Wire loads")
    lines.append(f"* 0.1 fF per um of planned route and 2 fF at least, "
                 f"switch pitch {SWITCH_PITCH_UM:g} um")
    loads = [("base", BASE_ROUTE_UM)]
    loads += [(f"tap{index}", TAP_ROUTE_UM) for index in range(TAPS)]
    loads += [(select_net(index), SELECT_ROUTE_UM) for index in range(TAPS)]
    loads += [(lower_net(index), LOWER_ROUTE_UM)
              for index in range(LOWER_LINES)]
    loads += [(upper_net(index), UPPER_ROUTE_UM)
              for index in range(UPPER_LINES)]
    for bit in range(BITS):
        loads += [(code_net(bit, 1), CODE_ROUTE_UM),
                  (code_net(bit, 0), CODE_ROUTE_UM)]
    for net, route in loads:
        lines.append(f"cw_{net:<14s} {net:<14s} vss  "
                     f"{wire_femtofarad(route)}f")
    lines.append("")
    lines.append("* bypass bottom plate to the substrate")
    lines.append(f"cw_{'plate':<14s} {'tap0':<14s} vss  {BYPASS_PLATE_FF}f")
    lines.append("")
    return lines


def netlist():
    lines = [
        RULE,
        "* lunagap_r3sel.spice   32-tap R3 selector, switches and bypass",
        RULE,
        f"* Generated by {SCRIPT_NAME}. Edit the script and run it again.",
        "",
    ]
    lines += port_lines()
    lines.append("")
    lines += complement_lines()
    lines += predecoder_lines()
    lines += select_lines()
    lines += switch_lines()
    lines += bypass_lines()
    lines += wire_lines()
    lines.append(".ends lunagap_r3sel")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return write_or_check("lunagap_r3sel", DEFAULT_OUTPUT, netlist(), argv)


if __name__ == "__main__":
    sys.exit(main())
