# ------------------------------------------------------------------------------
# netlist.py   devices and resistor chains of the core netlist
# ------------------------------------------------------------------------------
"""Read the core from a SPICE netlist, schematic or extracted.

The model takes every value of the core from the very netlist that is
simulated: the units of Q1, Q2 and Q3, the rppd units of R1, R2a, the trim
string and R3, and the mirror's output ratio. A unit slip in any of them moves
the model as it moves the circuit.
"""

import re
from dataclasses import dataclass
from pathlib import Path

CORE = "lunagap_core"
TAPS = 128
R3_TAPS = 32
R3_DEFAULT = 5


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: tuple

    def param(self, key):
        for name, value in self.params:
            if name == key:
                return value
        raise NetlistError(f"{self.name}: no parameter {key}")

    def card(self):
        """Model and parameters as written, for a copy of the device in a bench."""
        return " ".join([self.model] + [f"{name}={value}" for name, value in self.params])

    @property
    def dummy(self):
        return len(set(self.nodes)) == 1


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(path):
    """Every .subckt of a file as {name: (ports, device lines)}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None

    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None and not keyword.startswith("."):
            subcircuits[current][1].append(line)
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def _device(line):
    words = line.replace(" = ", "=").split()
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params.append((key.lower(), value))
    if name[0].lower() == "x":
        if len(positional) < 2:
            raise NetlistError(f"instance without nodes or model: {line!r}")
        return Device(name, positional[-1], tuple(positional[:-1]), tuple(params))
    if len(positional) < 3:
        raise NetlistError(f"element without two nodes and a value: {line!r}")
    return Device(name, name[0].lower(), tuple(positional[:2]), tuple(params))


def flatten(subcircuits, top):
    """Devices of one subcircuit with the project's own levels expanded.

    Inner nets of an expanded level take ngspice's hierarchical names
    (xout.x), so they can be probed from a deck as they are named here.
    """
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not in the netlist")

    devices = []

    def expand(cell, prefix, mapping):
        ports, lines = subcircuits[cell]
        for line in lines:
            device = _device(line)
            nodes = tuple(mapping.get(node, f"{prefix}{node}") for node in device.nodes)
            child = device.model.lower()
            if device.name[0].lower() == "x" and child in subcircuits:
                child_ports = subcircuits[child][0]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{prefix}{device.name}: {len(nodes)} nodes for "
                                       f"{len(child_ports)} ports of {child}")
                expand(child, f"{prefix}{device.name.lower()}.", dict(zip(child_ports, nodes)))
            else:
                devices.append(Device(f"{prefix}{device.name}", device.model, nodes,
                                      device.params))

    ports = subcircuits[top][0]
    expand(top, "", {port: port for port in ports})
    return ports, devices


# ------------------------------------------------------------------------------
# core
# ------------------------------------------------------------------------------

class Core:
    """The bipolar units, resistor chains and mirror of lunagap_core."""

    def __init__(self, path):
        self.path = Path(path)
        self.ports, devices = flatten(read_subcircuits(path), CORE)
        self.devices = [device for device in devices if not device.dummy]
        self.bipolars = [device for device in self.devices if device.model.lower() == "npn13g2"]
        self.resistors = [device for device in self.devices if device.model.lower() == "rppd"]
        self._resistor_names = {device.name for device in self.resistors}
        self._touching = {}
        for device in self.devices:
            if device.name[0].lower() == "c":
                continue
            is_resistor = device.name in self._resistor_names
            for node in device.nodes[:2] if is_resistor else device.nodes:
                self._touching.setdefault(node, []).append(device)

        self.q1 = self._diodes("c1")
        self.q2 = self._diodes("c2")
        if len(self.q1) != 1:
            raise NetlistError(f"{path}: {len(self.q1)} units of Q1 on c1, expected one")
        if not self.q2:
            raise NetlistError(f"{path}: no Q2 unit on c2")
        emitters = {device.nodes[2] for device in self.q2}
        if len(emitters) != 1:
            raise NetlistError(f"{path}: the Q2 units have emitters on {sorted(emitters)}")
        self.e2 = emitters.pop()

        self.q3 = [device for device in self.bipolars
                   if device.nodes[0] != device.nodes[1] and device.nodes[1] != "vss"]
        if not self.q3:
            raise NetlistError(f"{path}: no Q3 unit (an npn13G2 whose base is fed apart)")
        pairs = {(device.nodes[0], device.nodes[1]) for device in self.q3}
        if len(pairs) != 1:
            raise NetlistError(f"{path}: the Q3 units sit on {sorted(pairs)}")
        self.x, self.b3 = pairs.pop()

        self.r1 = self.chain(self.e2, "vss")
        self.r3_segments = [self.chain(self.r3_tap(tap), self.r3_tap(tap + 1))
                            for tap in range(R3_TAPS - 1)]
        self.r3 = self.r3_chain(R3_DEFAULT)
        self.r2a = self.chain(self.x, "tap0")
        self.string = [self.chain(self.tap(code), self.tap(code + 1)) for code in range(TAPS - 1)]
        self.mirror = self._mirror()

    @staticmethod
    def tap(code):
        return "top" if code == TAPS - 1 else f"tap{code}"

    def r3_tap(self, tap):
        return self.x if tap == 0 else f"r3tap{tap}"

    def r3_chain(self, code):
        """Segments from X down to the tap that an r3 code joins to the base of Q3."""
        if not 0 <= code < R3_TAPS:
            raise NetlistError(f"r3 code {code} is not a code from 0 to {R3_TAPS - 1}")
        return [unit for segment in self.r3_segments[:code] for unit in segment]

    def _diodes(self, node):
        return [device for device in self.bipolars
                if device.nodes[0] == node and device.nodes[1] == node]

    def chain(self, start, end):
        """The rppd units in series from start to end, one path only."""
        touching = self._touching
        resistor = self._resistor_names
        paths = []
        for first in [device for device in touching.get(start, []) if device.name in resistor]:
            path, node, previous = [first], start, first
            while True:
                ends = previous.nodes[:2]
                node = ends[1] if ends[0] == node else ends[0]
                if node == end:
                    paths.append(path)
                    break
                others = [device for device in touching.get(node, []) if device is not previous]
                if len(others) != 1 or others[0].name not in resistor or node in self.ports:
                    break
                previous = others[0]
                path.append(previous)
        if len(paths) != 1:
            raise NetlistError(f"{self.path}: {len(paths)} rppd chains from {start} to {end}, "
                               f"expected one")
        return paths[0]

    def _mirror(self):
        pmos = [device for device in self.devices if device.model.lower() == "sg13_hv_pmos"]
        sources = [device for device in pmos if device.nodes[1] == "pgate"]
        cascodes = {device.nodes[2]: device for device in pmos if device.nodes[1] == "pcas"}
        counts = {}
        for source in sources:
            cascode = cascodes.get(source.nodes[0])
            if cascode is not None:
                counts.setdefault(cascode.nodes[0], []).append(source)
        for branch in ("c1", "c2", "top"):
            if branch not in counts:
                raise NetlistError(f"{self.path}: no cascoded mirror unit drives {branch}")
        return counts

    @property
    def mirror_ratio(self):
        return len(self.mirror["top"]) / len(self.mirror["c2"])

    def r2(self, code):
        """Units from X up to the tap of a code."""
        if not 0 <= code < TAPS:
            raise NetlistError(f"code {code} is not a code from 0 to {TAPS - 1}")
        units = list(self.r2a)
        for step in self.string[:code]:
            units += step
        return units

    def geometries(self):
        """Distinct rppd geometries of the chains, as (w, l, b) strings."""
        chains = [self.r1, self.r2a] + self.r3_segments + self.string
        return sorted({geometry(device) for chain in chains for device in chain})

    def probe(self, node):
        """Name of a core net as seen from the deck's xdut instance."""
        return f"xdut.{node}" if node in self.ports else f"xdut.xcore.{node}"


def geometry(device):
    return tuple(device.param(key) for key in ("w", "l", "b"))


def resistance(chain, unit_values):
    """Sum of a chain's units, from the value of each geometry."""
    try:
        return sum(unit_values[geometry(device)] for device in chain)
    except KeyError as error:
        raise NetlistError(f"no value for the rppd geometry {error.args[0]}") from None


_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?")
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale, as in w=0.5u or 1meg."""
    match = _NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * _SCALE[match.group(2)]


# ------------------------------------------------------------------------------
# amplifier
# ------------------------------------------------------------------------------

AMPLIFIER = "lunagap_amp"


class Amplifier:
    """The input pair and its mirror load of lunagap_amp."""

    def __init__(self, path):
        self.path = Path(path)
        self.ports, devices = flatten(read_subcircuits(path), AMPLIFIER)
        mos = [device for device in devices if device.model.lower().startswith("sg13_hv_")]
        self.pair = [device for device in mos if device.nodes[1] in ("inp", "inn")]
        drains = {device.nodes[0] for device in self.pair}
        self.load = [device for device in mos
                     if device.model.lower() == "sg13_hv_nmos" and device.nodes[0] in drains]
        if len(self.pair) != 2 or len(self.load) != 2:
            raise NetlistError(f"{path}: {len(self.pair)} input devices and {len(self.load)} "
                               f"load devices in {AMPLIFIER}, expected two of each")

    @staticmethod
    def probe(device):
        return f"xdut.xamp.{device.name.lower()}"
