# ------------------------------------------------------------------------------
# test_loop_bench.py   loop bench wired as the top cell
# ------------------------------------------------------------------------------

from pathlib import Path

from lunagap.netlist import _logical_lines, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent

# The loop is opened between the amplifier's output and pgate.
OPENED = {("xamp", 5): "amp_out"}


def elements(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() in "xc":
            found[words[0].lower()] = [word.lower() for word in words[1:] if "=" not in word]
    return found


def top_cell():
    ports, lines = read_subcircuits(ROOT / "ip" / "lunagap.spice")["lunagap"]
    return elements(lines)


def loop_bench():
    text = (ROOT / "bench" / "loop.sp").read_text().split("\n", 1)[1]
    deck = [line for line in _logical_lines(text) if not line.startswith(".")]
    return elements(deck)


def expected(name, nodes):
    mapped = ["0" if node == "vss" else node for node in nodes]
    for (instance, position), node in OPENED.items():
        if name == instance:
            mapped[position - 1] = node
    return mapped


def test_every_instance_of_the_top_cell_is_in_the_loop_bench():
    bench = loop_bench()
    for name, nodes in top_cell().items():
        assert name in bench, f"{name} of the top cell is missing from bench/loop.sp"
        assert bench[name] == expected(name, nodes), name


def test_the_comparison_sees_a_moved_net():
    top = top_cell()
    nodes = list(top["xr3sel"])
    nodes[2] = "r3code4"
    assert expected("xr3sel", nodes) != loop_bench()["xr3sel"]
