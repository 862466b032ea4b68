# ==============================================================================
# wiring.py   wiring capacitance and lead resistance of extracted arrays
# ==============================================================================

import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy

from copse import bench, limits, ngspice, units
from copse.measure import MeasureError

ROOT       = pathlib.Path(__file__).resolve().parents[2]
LIMITS     = ROOT / "signoff" / "lna.limits.toml"
EXTRACTED  = ROOT / "build" / "extracted"
BLOCK      = ROOT / "build" / "cells" / "lna.spice"
OFFCHIP    = ROOT / "build" / "benches" / "offchip.spice"
RUNS       = ROOT / "build" / "wiring"
MODELS     = ("sg13_lv_nmos", "sg13_lv_pmos")
FREQUENCY  = 100e6
AGREEMENT  = 0.20
TABLE      = "wiring.txt"
FEMTO      = 1e-15

# Drain-to-gate and drain-to-source goals a finger (F) by finger width (m)
GOALS = {
    5e-6:   (0.0675e-15, 0.324e-15),
    2.5e-6: (0.0585e-15, 0.1455e-15),
}

# Lead goals in ohm, every gate and the input array's source
GATE_LEAD    = 1.0
SOURCE_LEADS = {"lna_xm1": 0.32}


class WiringError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Terminals:
    drain:  str
    gate:   str
    source: str
    ring:   str

    @property
    def shared_ring(self):
        return same(self.source, self.ring)


# Nets of the block's signal arrays, which are also the ports of their cells
ARRAYS = {
    "lna_m1":  Terminals("D",   "G",    "S",   "VSS"),
    "lna_xm1": Terminals("d1",  "RFIN", "VSS", "VSS"),
    "lna_xm2": Terminals("x",   "vc",   "d1",  "VSS"),
    "lna_xmp": Terminals("x",   "gp",   "VDD", "VDD"),
    "lna_xm3": Terminals("d3",  "g3",   "OUT", "VSS"),
    "lna_xm4": Terminals("OUT", "g4",   "VSS", "VSS"),
}
BLOCK_ARRAYS = ("lna_xm1", "lna_xm2", "lna_xmp", "lna_xm3", "lna_xm4")


def same(first, second):
    return first.lower() == second.lower()


def net(node):
    """The net of an extracted node: the part of its name before '__'."""
    return node.split("__", 1)[0]


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    nodes:  tuple   # drain, gate, source, bulk
    model:  str
    params: tuple   # (key, text) in the order written
    number: int

    def net(self, index):
        return net(self.nodes[index])

    def value(self, key):
        for name, text in self.params:
            if name.lower() == key:
                return units.parse(text)
        raise WiringError(f"{self.name} has no {key}=")


@dataclass(frozen=True)
class Element:
    name:   str
    first:  str
    second: str
    value:  float
    number: int


@dataclass(frozen=True)
class Netlist:
    path:        pathlib.Path
    name:        str
    ports:       tuple
    devices:     tuple
    capacitors:  tuple
    resistors:   tuple
    grounded:    tuple = ()     # nets that signoff ties to node 0, such as the substrate of a PMOS cell

    def port(self, name):
        for port in self.ports:
            if same(port, name):
                return port
        raise WiringError(f"{self.path}: {name} is not a port of {self.name} ({' '.join(self.ports)})")


def _logical_lines(path, text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise WiringError(f"{path}:{number}: a continuation follows no element: {stripped[:60]}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            lines.append((number, stripped))
    return lines


def _number(path, number, text, line):
    try:
        value = units.parse(text)
    except ValueError:
        raise WiringError(f"{path}:{number}: {text!r} is not a number: {line[:80]}") from None
    if not math.isfinite(value):
        raise WiringError(f"{path}:{number}: {text!r} is not finite: {line[:80]}")
    return value


def _device(path, number, line, words):
    if len(words) < 6 or words[5].lower() not in MODELS:
        raise WiringError(f"{path}:{number}: not a device line of {' or '.join(MODELS)}: {line[:80]}")
    params = []
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise WiringError(f"{path}:{number}: {word!r} is not key=value: {line[:80]}")
        _number(path, number, text, line)
        params.append((key, text))
    return Device(words[0], tuple(words[1:5]), words[5].lower(), tuple(params), number)


def _element(path, number, line, words):
    if len(words) != 4:
        raise WiringError(f"{path}:{number}: a wiring element takes two nodes and a value: {line[:80]}")
    element = Element(words[0], words[1], words[2], _number(path, number, words[3], line), number)
    if words[0][0].lower() == "c" and same(net(element.first), net(element.second)):
        raise WiringError(f"{path}:{number}: {element.name} joins two nodes of net {net(element.first)}")
    if words[0][0].lower() == "r" and not same(net(element.first), net(element.second)):
        raise WiringError(f"{path}:{number}: {element.name} joins nets {net(element.first)} "
                          f"and {net(element.second)}")
    return element


def read(path):
    """Parse an extracted array: one subcircuit of MOS fingers, Cw and Rw lines."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read ({error.strerror})") from None

    name, ports, closed = None, (), False
    devices, capacitors, resistors, ties = [], [], [], []
    for number, line in _logical_lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith("*"):
            continue
        if keyword == ".subckt":
            if name is not None:
                raise WiringError(f"{path}:{number}: a second subcircuit: {line[:80]}")
            if len(words) < 3:
                raise WiringError(f"{path}:{number}: a subcircuit without ports: {line[:80]}")
            name, ports = words[1], tuple(words[2:])
            continue
        if name is None or closed:
            raise WiringError(f"{path}:{number}: outside the subcircuit: {line[:80]}")
        if keyword == ".ends":
            if len(words) > 2 or (len(words) == 2 and not same(words[1], name)):
                raise WiringError(f"{path}:{number}: .ends does not close {name}: {line[:80]}")
            closed = True
        elif keyword.startswith("x"):
            devices.append(_device(path, number, line, words))
        elif keyword.startswith("cw"):
            capacitors.append(_element(path, number, line, words))
        elif keyword.startswith("rw"):
            resistors.append(_element(path, number, line, words))
        elif keyword.startswith("r") and len(words) == 4 and words[2] == "0":
            # signoff ties a cell's untapped substrate to ground (Rsubstrate, and Rfloat across it)
            _number(path, number, words[3], line)
            ties.append((words[1], number))
        else:
            raise WiringError(f"{path}:{number}: not a device, Cw, Rw or ground tie line: {line[:80]}")

    if name is None:
        raise WiringError(f"{path}: holds no subcircuit")
    if not closed:
        raise WiringError(f"{path}: {name} has no .ends")
    if not devices:
        raise WiringError(f"{path}: {name} holds no device")
    grounded = tuple(dict.fromkeys(net(node) for node, _ in ties))
    for node, number in ties:
        if any(same(port, net(node)) for port in ports):
            raise WiringError(f"{path}:{number}: the port {net(node)} is tied to ground")
    netlist = Netlist(path, name, ports, tuple(devices), tuple(capacitors), tuple(resistors), grounded)

    # every net must be a port, or tied to ground, so that route 2 can hold it
    for device in devices:
        for node in device.nodes:
            _port_of(netlist, node, device.number)
    for element in capacitors + resistors:
        for node in (element.first, element.second):
            if not _grounded(netlist, node):
                _port_of(netlist, node, element.number)
    _joined(netlist)
    return netlist


def _grounded(netlist, node):
    return any(same(net(node), name) for name in netlist.grounded)


def _joined(netlist):
    """Every node must reach its port through wiring resistors."""
    parent = {}

    def root(node):
        node = node.lower()
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for resistor in netlist.resistors:
        parent[root(resistor.first)] = root(resistor.second)
    for number, node in ([(device.number, node) for device in netlist.devices for node in device.nodes]
                         + [(element.number, node) for element in netlist.capacitors
                            for node in (element.first, element.second) if not _grounded(netlist, node)]):
        port = _port_of(netlist, node, number)
        if root(node) != root(port):
            raise WiringError(f"{netlist.path}:{number}: node {node} is not joined to port {port} "
                              f"by wiring resistors")


def _port_of(netlist, node, number):
    for port in netlist.ports:
        if same(port, net(node)):
            return port
    raise WiringError(f"{netlist.path}:{number}: net {net(node)} is not a port of {netlist.name}")


def terminals_of(netlist, terminals):
    """The terminals spelt as the netlist's ports; every port must be one of them."""
    spelt = Terminals(*(netlist.port(name) for name in
                        (terminals.drain, terminals.gate, terminals.source, terminals.ring)))
    held = {spelt.drain.lower(), spelt.gate.lower(), spelt.source.lower(), spelt.ring.lower()}
    if len(held) != (3 if spelt.shared_ring else 4):
        raise WiringError(f"{netlist.path}: drain, gate and source must be three nets ({spelt})")
    loose = [port for port in netlist.ports if port.lower() not in held]
    if loose:
        raise WiringError(f"{netlist.path}: ports {' '.join(loose)} are no terminal of the array")
    return spelt


def fingers_of(netlist, terminals, given=None):
    """Count and width of the fingers whose gate is the array's gate."""
    fingers = [device for device in netlist.devices if same(device.net(1), terminals.gate)]
    if not fingers:
        raise WiringError(f"{netlist.path}: no device has its gate on {terminals.gate}")
    widths = sorted({device.value("w") for device in fingers})
    if widths[-1] - widths[0] > 1e-6 * widths[-1]:
        raise WiringError(f"{netlist.path}: the fingers have unequal widths "
                          f"({', '.join(units.spice(width, 'm') for width in widths)})")
    count = len(fingers)
    if given is not None:
        if isinstance(given, bool) or not isinstance(given, int) or given < 1:
            raise WiringError(f"the finger count must be a positive whole number, not {given!r}")
        count = given
    return count, widths[0]


# ------------------------------------------------------------------------------
# Lead resistance
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Leads:
    gate:   float   # ohm, port to every finger's terminal on the net, taken as one node
    drain:  float
    source: float


def resistance(resistors, port, sinks):
    """Resistance from a port node to a set of nodes taken as one, by a nodal solve."""
    sinks = {node.lower() for node in sinks}
    port = port.lower()
    if not sinks:
        raise WiringError(f"no terminal node is given for port {port}")
    if port in sinks:
        return 0.0

    # Zero-ohm elements merge their nodes before the solve.
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    branches = []
    for resistor in resistors:
        if not resistor.value >= 0:
            raise WiringError(f"{resistor.name} has a negative value ({resistor.value:g} ohm)")
        first, second = resistor.first.lower(), resistor.second.lower()
        if resistor.value == 0:
            parent[root(first)] = root(second)
        else:
            branches.append((first, second, resistor.value))
    ground = {root(node) for node in sinks}
    start = root(port)
    if start in ground:
        return 0.0

    # the part of the network that the port reaches
    neighbours = {}
    for first, second, value in branches:
        first, second = root(first), root(second)
        if first != second:
            neighbours.setdefault(first, []).append((second, value))
            neighbours.setdefault(second, []).append((first, value))
    reached, stack = {start}, [start]
    while stack:
        for other, _ in neighbours.get(stack.pop(), ()):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    cut = sorted(node for node in sinks if root(node) not in reached)
    if len(cut) == len(sinks):
        raise WiringError(f"port {port} has no path to any terminal ({' '.join(sorted(sinks))})")
    if cut:
        raise WiringError(f"port {port} has no path to terminals {' '.join(cut)}")

    # The port is held at 1 V and the terminals at 0 V; its current is 1/R.
    inner = sorted(node for node in reached if node != start and node not in ground)
    index = {node: number for number, node in enumerate(inner)}
    matrix = numpy.zeros((len(inner), len(inner)))
    driven = numpy.zeros(len(inner))
    for node in inner:
        row = index[node]
        for other, value in neighbours[node]:
            matrix[row, row] += 1 / value
            if other == start:
                driven[row] += 1 / value
            elif other in index:
                matrix[row, index[other]] -= 1 / value
    potential = numpy.linalg.solve(matrix, driven) if inner else driven
    current = sum((1 - (potential[index[other]] if other in index else 0.0)) / value
                  for other, value in neighbours[start] if other != start)
    if not (math.isfinite(current) and current > 0):
        raise WiringError(f"port {port}: the nodal solve gave a current of {current:g} A at 1 V")
    return float(1 / current)


def lead(netlist, name, nodes):
    """Resistance from a port to the given nodes of its net, through the net's wiring resistors."""
    port = netlist.port(name)
    resistors = [resistor for resistor in netlist.resistors if same(net(resistor.first), port)]
    try:
        return resistance(resistors, port, nodes)
    except WiringError as error:
        raise WiringError(f"{netlist.path}: {error}") from None


def leads(netlist, terminals):
    """Gate, drain and source leads of the fingers on the array's gate."""
    terminals = terminals_of(netlist, terminals)
    fingers = [device for device in netlist.devices if same(device.net(1), terminals.gate)]
    if not fingers:
        raise WiringError(f"{netlist.path}: no device has its gate on {terminals.gate}")

    def ends(name):
        found = [device.nodes[index] for device in fingers for index in (0, 2) if same(device.net(index), name)]
        if not found:
            raise WiringError(f"{netlist.path}: no finger has a drain or source on {name}")
        return found

    return Leads(
        gate   = lead(netlist, terminals.gate, [device.nodes[1] for device in fingers]),
        drain  = lead(netlist, terminals.drain, ends(terminals.drain)),
        source = lead(netlist, terminals.source, ends(terminals.source)),
    )


# ------------------------------------------------------------------------------
# Route 1, capacitor sum
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sum:
    fingers:      int
    width:        float
    drain_gate:   float     # F a finger
    drain_source: float
    drain_ring:   float     # None where the ring is the source net
    gate_source:  float
    gate_ring:    float
    cgg:          float
    cgd:          float
    cdd:          float


def pairs(netlist):
    """Wiring capacitance by unordered pair of nets, keyed by lower-case names."""
    grouped = {}
    for capacitor in netlist.capacitors:
        key = frozenset((net(capacitor.first).lower(), net(capacitor.second).lower()))
        grouped[key] = grouped.get(key, 0.0) + capacitor.value
    return grouped


def capacitor_sum(netlist, terminals, fingers=None):
    terminals = terminals_of(netlist, terminals)
    count, width = fingers_of(netlist, terminals, fingers)
    grouped = pairs(netlist)

    def between(first, second):
        return grouped.get(frozenset((first.lower(), second.lower())), 0.0) / count

    def on(name):
        return sum(value for key, value in grouped.items() if name.lower() in key) / count

    shared = terminals.shared_ring
    return Sum(
        fingers      = count,
        width        = width,
        drain_gate   = between(terminals.drain, terminals.gate),
        drain_source = between(terminals.drain, terminals.source),
        drain_ring   = None if shared else between(terminals.drain, terminals.ring),
        gate_source  = between(terminals.gate, terminals.source),
        gate_ring    = None if shared else between(terminals.gate, terminals.ring),
        cgg          = on(terminals.gate),
        cgd          = between(terminals.drain, terminals.gate),
        cdd          = on(terminals.drain),
    )


# ------------------------------------------------------------------------------
# Route 2, admittance at one frequency
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    vgs: float
    vds: float
    vsb: float = 0.0


@dataclass(frozen=True)
class Admittance:
    cgg: float      # F, whole array
    cgd: float
    cdd: float


@dataclass(frozen=True)
class Difference:
    fingers:   int
    extracted: Admittance
    split:     Admittance
    cgg:       float    # F a finger
    cgd:       float
    cdd:       float


def split_text(netlist):
    """The same device lines with every node renamed to its net: no Cw, every Rw shorted."""
    lines = [f"* {netlist.name}, split schematic of {netlist.path.name}",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        nodes = " ".join(_port_of(netlist, node, device.number) for node in device.nodes)
        params = " ".join(f"{key}={text}" for key, text in device.params)
        lines.append(f"{device.name} {nodes} {device.model} {params}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def voltages(terminals, point):
    """Port voltages with the ring at 0 V."""
    if terminals.shared_ring and point.vsb != 0:
        raise WiringError(f"the source is the ring net {terminals.ring}, so VSB must be 0, not {point.vsb:g}")
    source = point.vsb
    held = {terminals.ring.lower(): 0.0, terminals.source.lower(): source,
            terminals.gate.lower(): source + point.vgs, terminals.drain.lower(): source + point.vds}
    return held


def deck(netlist, terminals, point, included, kit, corner, frequency):
    """Two copies of the array, one driven at the gate and one at the drain, every port held."""
    terminals = terminals_of(netlist, terminals)
    held = voltages(terminals, point)
    path, sections = ngspice.library(kit, "cornerMOSlv")
    section = f"mos_{corner.process}"
    if section not in sections:
        raise WiringError(f"the kit {kit} has no section {section} in cornerMOSlv")

    lines = [f"wiring admittance of {netlist.name}",
             f".lib {path} {section}",
             f".temp {corner.temp:g}",
             f".include {included}"]
    for copy, driven in (("gate", terminals.gate), ("drain", terminals.drain)):
        lines.append("")
        for port in netlist.ports:
            drive = " ac 1" if same(port, driven) else ""
            lines.append(f"v{copy}_{port} {port}_{copy} 0 dc {held[port.lower()]:.6g}{drive}")
        lines.append(f"x{copy} {' '.join(f'{port}_{copy}' for port in netlist.ports)} {netlist.name}")

    # ngspice counts a source's current into its positive node, so out of the array
    lines += ["",
              ".control",
              "set wr_vecnames",
              "set wr_singlescale",
              f"ac lin 1 {frequency:.6g} {frequency:.6g}",
              "let omega = 2 * pi * real(frequency)",
              f"let cgg = imag(-i(vgate_{terminals.gate})) / omega",
              f"let cgd = imag(i(vdrain_{terminals.gate})) / omega",
              f"let cdd = imag(-i(vdrain_{terminals.drain})) / omega",
              f"wrdata {TABLE} cgg cgd cdd",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def admittance(folder, kit, subcircuit, netlist, terminals, point, corner, frequency=FREQUENCY):
    """Cgg, Cgd and Cdd of one subcircuit text run in its own folder."""
    try:
        folder = ngspice.prepare(folder, kit)
        (folder / "array.spice").write_text(subcircuit)
        ngspice.run(folder, "wiring.sp", deck(netlist, terminals, point, "array.spice", kit, corner, frequency))
        table = ngspice.read_table(folder / TABLE, ["cgg", "cgd", "cdd"])
    except ngspice.NgspiceError as error:
        raise WiringError(str(error)) from None
    values = Admittance(*(float(table[name][0]) for name in ("cgg", "cgd", "cdd")))
    if not (values.cgg > 0 and values.cdd > 0):
        raise WiringError(f"{folder}: Cgg {values.cgg:.4g} F and Cdd {values.cdd:.4g} F must be positive")
    return values


def difference(netlist, terminals, point, folder, kit, corner, fingers=None, frequency=FREQUENCY):
    """The extracted array against its split schematic, a finger."""
    count, _ = fingers_of(netlist, terminals_of(netlist, terminals), fingers)
    folder = pathlib.Path(folder)
    extracted = admittance(folder / "extracted", kit, netlist.path.read_text(), netlist, terminals,
                           point, corner, frequency)
    split = admittance(folder / "split", kit, split_text(netlist), netlist, terminals, point, corner, frequency)
    return Difference(
        fingers   = count,
        extracted = extracted,
        split     = split,
        cgg       = (extracted.cgg - split.cgg) / count,
        cgd       = (extracted.cgd - split.cgd) / count,
        cdd       = (extracted.cdd - split.cdd) / count,
    )


# ------------------------------------------------------------------------------
# Operating point from the block
# ------------------------------------------------------------------------------

def block_voltages(folder, kit, corner, nets, block=BLOCK, offchip=OFFCHIP):
    """Node voltages of the block's nets from a schematic .op of benches/op.sp."""
    block, offchip = pathlib.Path(block), pathlib.Path(offchip)
    for path in (block, offchip):
        if not path.is_file():
            raise WiringError(f"{path} is missing; run make cells first")
    header = re.search(r"^\.subckt\s+lna\s+(.+)$", block.read_text(), re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise WiringError(f"{block} holds no subcircuit lna")
    try:
        text = bench.deck(kit, "op", block, corner)
    except (bench.BenchError, ngspice.NgspiceError) as error:
        raise WiringError(str(error)) from None
    instance = re.search(r"^xdut\s+(.+)\s+lna\s*$", text, re.MULTILINE)
    if instance is None or text.count("\nop\n") != 1:
        raise WiringError("benches/op.sp no longer has one xdut of lna and one op")
    top = dict(zip((port.lower() for port in header.group(1).split()), instance.group(1).split()))

    probes = {}
    for name in nets:
        node = top.get(name.lower(), f"xdut.{name.lower()}")
        probes[name.lower()] = node
    echoes = "".join(f'echo "wiring {name} = $&v({node})"\n' for name, node in probes.items() if node != "0")
    text = text.replace("\nop\n", "\nop\n" + echoes)

    try:
        folder = ngspice.prepare(folder, kit)
        (folder / "offchip.spice").write_text(offchip.read_text())
        output = ngspice.run(folder, "op.sp", text)
    except ngspice.NgspiceError as error:
        raise WiringError(str(error)) from None

    found = {name: 0.0 for name, node in probes.items() if node == "0"}
    for match in re.finditer(r"^wiring (\S+) = (\S+)\s*$", output, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise WiringError(f"{folder}: ngspice printed {match.group(0).strip()!r}") from None
    missing = [name for name in probes if name not in found]
    if missing:
        raise WiringError(f"{folder}: the op printed no voltage of {', '.join(missing)}")
    return found


def point_of(found, terminals):
    def voltage(name):
        return found[name.lower()]
    return Point(vgs = voltage(terminals.gate) - voltage(terminals.source),
                 vds = voltage(terminals.drain) - voltage(terminals.source),
                 vsb = voltage(terminals.source) - voltage(terminals.ring))


# ------------------------------------------------------------------------------
# Agreement and goals
# ------------------------------------------------------------------------------

def deviation(capacitor, admitted):
    """Route 2 against route 1, as a fraction of route 1."""
    if capacitor == 0:
        return 0.0 if admitted == 0 else math.inf
    return admitted / capacitor - 1


def agree(capacitor, admitted):
    return abs(deviation(capacitor, admitted)) <= AGREEMENT


def goal(width):
    """Drain-to-gate and drain-to-source goals a finger at this width, or None."""
    for known, values in GOALS.items():
        if abs(width - known) <= 1e-6 * known:
            return values
    return None


def met(value, limit):
    return value <= limit


def lead_goals(cell):
    """Gate, drain and source lead goals of a cell in ohm, None where none is set."""
    return Leads(GATE_LEAD, None, SOURCE_LEADS.get(cell))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    cell:       str
    model:      str
    terminals:  Terminals
    point:      Point
    route1:     Sum
    route2:     Difference
    leads:      Leads

    @property
    def agreed(self):
        return all(agree(getattr(self.route1, name), getattr(self.route2, name)) for name in ("cgg", "cgd", "cdd"))


def measure(cell, netlist_path, terminals, point, folder, kit, corner, fingers=None, frequency=FREQUENCY):
    netlist = read(netlist_path)
    route1 = capacitor_sum(netlist, terminals, fingers)
    route2 = difference(netlist, terminals, point, folder, kit, corner, fingers, frequency)
    models = sorted({device.model for device in netlist.devices})
    return Result(cell, "/".join(models), terminals_of(netlist, terminals), point, route1, route2,
                  leads(netlist, terminals))


def _femto(value):
    return "-" if value is None else f"{value / FEMTO:8.4f}"


def report(result):
    route1, route2, point = result.route1, result.route2, result.point
    goals = goal(route1.width)
    plural = "" if route1.fingers == 1 else "s"
    lines = [f"{result.cell}: {route1.fingers} finger{plural} of {route1.width * 1e6:g} um {result.model}, "
             f"VGS {point.vgs:.4g} V, VDS {point.vds:.4g} V, VSB {point.vsb:.4g} V",
             f"  terminals D {result.terminals.drain}, G {result.terminals.gate}, "
             f"S {result.terminals.source}, ring {result.terminals.ring}"]
    if result.terminals.shared_ring:
        lines.append("  the ring is the source net, so D-S and G-S hold the ring's share")

    lines.append(f"  {'fF a finger':<12}{'route 1':>9}{'route 2':>9}{'deviation':>11}{'goal':>9}")

    def row(label, capacitor, admitted=None, limit=None):
        text = f"  {label:<12}{_femto(capacitor):>9}"
        text += f"{_femto(admitted):>9}" if admitted is not None else f"{'':>9}"
        if admitted is not None:
            text += f"{deviation(capacitor, admitted) * 100:+10.1f}%"
        else:
            text += f"{'':>11}"
        if limit is not None:
            verdict = "met" if met(capacitor, limit) and (admitted is None or met(admitted, limit)) else "over"
            text += f"{_femto(limit):>9} {verdict}"
        return text

    lines += [row("D-G", route1.drain_gate, limit=goals and goals[0]),
              row("D-S", route1.drain_source, limit=goals and goals[1]),
              row("D-ring", route1.drain_ring),
              row("G-S", route1.gate_source),
              row("G-ring", route1.gate_ring),
              row("Cgd", route1.cgd, route2.cgd, goals and goals[0]),
              row("Cdd", route1.cdd, route2.cdd),
              row("Cgg", route1.cgg, route2.cgg)]
    if goals is None:
        lines.append(f"  no goal is set for {route1.width * 1e6:g} um fingers")
    for label, values in (("extracted", route2.extracted), ("split", route2.split)):
        lines.append(f"  {label:<10} Cgg {values.cgg / FEMTO:8.2f} fF  Cgd {values.cgd / FEMTO:8.2f} fF  "
                     f"Cdd {values.cdd / FEMTO:8.2f} fF")
    lines.append("  the routes agree within 20 %" if result.agreed else "  the routes differ by more than 20 %")

    limits = lead_goals(result.cell)
    lines.append(f"  {'lead, ohm':<12}{'':>29}{'goal':>9}")
    for name in ("gate", "drain", "source"):
        value, limit = getattr(result.leads, name), getattr(limits, name)
        text = f"  {name:<12}{value:9.4f}"
        if limit is not None:
            text += f"{'':>20}{limit:9.4f} {'met' if met(value, limit) else 'over'}"
        lines.append(text)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _value(name, text):
    if text is None:
        return None
    try:
        return units.parse(text)
    except ValueError as error:
        raise WiringError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m copse.measure.wiring",
                                     description="per-finger wiring of extracted arrays by two routes")
    parser.add_argument("cells", nargs="+", help="cells with build/extracted/CELL.spice")
    parser.add_argument("--vgs", help="in V; default: the block's .op, for the block's arrays")
    parser.add_argument("--vds", help="in V")
    parser.add_argument("--vsb", default="0", help="in V, with --vgs and --vds (default 0)")
    parser.add_argument("--nets", nargs=4, metavar=("D", "G", "S", "RING"), help="terminals of another cell")
    parser.add_argument("--fingers", type=int, help="in place of the count of devices on the gate net")
    parser.add_argument("--netlist", help="extracted netlist of a single cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--frequency", default="100meg")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the ngspice runs")
    arguments = parser.parse_args(argv)

    try:
        table = limits.load(LIMITS)
        corner = table.corner(arguments.corner)
        frequency = _value("--frequency", arguments.frequency)
        given = None
        if arguments.vgs is not None or arguments.vds is not None:
            if arguments.vgs is None or arguments.vds is None:
                raise WiringError("give both --vgs and --vds")
            given = Point(_value("--vgs", arguments.vgs), _value("--vds", arguments.vds),
                          _value("--vsb", arguments.vsb))
        if arguments.netlist is not None and len(arguments.cells) != 1:
            raise WiringError("--netlist takes a single cell")

        cells = {}
        for cell in arguments.cells:
            if arguments.nets is not None:
                cells[cell] = Terminals(*arguments.nets)
            elif cell in ARRAYS:
                cells[cell] = ARRAYS[cell]
            else:
                raise WiringError(f"{cell} is not an array of the block; give --nets D G S RING")
            if given is None and cell not in BLOCK_ARRAYS:
                raise WiringError(f"{cell} is not in the block, so its point needs --vgs and --vds")

        runs = pathlib.Path(arguments.runs)
        found = None
        if given is None:
            nets = sorted({name for cell in cells for name in vars(cells[cell]).values()}, key=str.lower)
            found = block_voltages(runs / "op", table.kit, corner, nets)
            print(f"block .op at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C: "
                  + ", ".join(f"{name} {found[name.lower()]:.4f} V" for name in nets))

        agreed = True
        for cell, terminals in cells.items():
            point = given or point_of(found, terminals)
            path = pathlib.Path(arguments.netlist) if arguments.netlist else EXTRACTED / f"{cell}.spice"
            result = measure(cell, path, terminals, point, runs / cell, table.kit, corner,
                             arguments.fingers, frequency)
            print(report(result))
            agreed = agreed and result.agreed
    except (WiringError, limits.LimitsError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
