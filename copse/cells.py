# ==============================================================================
# cells.py   device cells of the block, planned for netlister and tiler
# ==============================================================================

import math
import re
from dataclasses import asdict, dataclass, field

from copse import units

# Fingers in one row of an array before it folds into another row
ROW_FINGERS = 40

# Arrays on the signal path, drawn for low coupling (gate on one side, drain
# strap on the other) and measured for their wiring after extraction
RF_ARRAYS = ("xm1", "xm2", "xmp", "xm3", "xm4")

MOS_MODELS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}


class CellError(Exception):
    pass


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------
# Each plan holds what both views need, in SI units, so that the schematic
# written by the netlister and the layout drawn by the tiler come from one set
# of numbers. Nets are the block's; a central cell's nets are its port names.

@dataclass
class Transistor:
    name: str
    fingers: int
    finger_width: float
    length: float
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Segment:
    """A run of one device's fingers in one row, between its two end dummies."""
    device: int
    fingers: int


@dataclass
class MosCell:
    name: str
    model: str
    style: str                      # "rf", "bias" or "ring" (gate closed around the array)
    devices: list
    rows: list                      # each row a list of Segments, left to right
    kind: str = "mos_array"

    @property
    def ring(self):
        return MOS_MODELS[self.model]


@dataclass
class Resistor:
    name: str
    length: float
    first: str
    second: str


@dataclass
class RppdCell:
    name: str
    width: float
    segments: list                  # Resistors in series, first to last
    bulk: str = "VSS"
    kind: str = "rppd_string"


@dataclass
class CmimCell:
    name: str
    unit_width: float
    unit_length: float
    units: list                     # instance names, one a unit
    top: str
    bottom: str
    rows: int
    columns: int
    kind: str = "cmim_array"


def ports(plan):
    """The cell's ports in schematic order: the distinct nets of its terminals."""
    if plan.kind == "mos_array":
        nets = [net for device in plan.devices for net in (device.drain, device.gate, device.source)]
        nets.append(plan.ring)
    elif plan.kind == "rppd_string":
        nets = [plan.segments[0].first, plan.segments[-1].second, plan.bulk]
    else:
        nets = [plan.top, plan.bottom]
    return list(dict.fromkeys(nets))


def to_dict(plan):
    data = asdict(plan)
    data["kind"] = plan.kind
    data["ports"] = ports(plan)
    if plan.kind == "mos_array":
        data["ring"] = plan.ring
    return data


# ------------------------------------------------------------------------------
# Rows and dummies
# ------------------------------------------------------------------------------

def row_counts(fingers, most=ROW_FINGERS):
    """Fingers of each row, as even as the count allows, wider rows first."""
    if fingers < 1:
        raise CellError(f"an array needs at least one finger, not {fingers}")
    rows = math.ceil(fingers / most)
    share, extra = divmod(fingers, rows)
    return [share + 1] * extra + [share] * (rows - extra)


def dummies(plan):
    """Every end dummy as (drain, gate, source, bulk, device), left then right of each segment.

    A segment starts on a source column, so its left dummy is shorted to the
    source; an odd segment ends on a drain, and its right dummy then has both
    diffusions on the drain and the gate on the source.
    """
    found = []
    for row in plan.rows:
        for segment in row:
            device = plan.devices[segment.device]
            found.append((device.source, device.source, device.source, device.bulk, device))
            end = device.drain if segment.fingers % 2 else device.source
            found.append((end, device.source, end, device.bulk, device))
    return found


# ------------------------------------------------------------------------------
# Block netlist
# ------------------------------------------------------------------------------

@dataclass
class Line:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


def parse(text):
    """The kit devices of a rendered block subcircuit, in order."""
    lines = []
    inside = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X"):
            raise CellError(f"line {number}: {words[0]} is not a kit device instance")
        positional = [word for word in words if "=" not in word]
        params = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                try:
                    params[key] = units.parse(value)
                except ValueError:
                    raise CellError(f"line {number}: {word} is not a number") from None
        if len(positional) < 3:
            raise CellError(f"line {number}: {line!r} has no nodes and model")
        lines.append(Line(positional[0].lower(), positional[1:-1], positional[-1], params))
    if not lines:
        raise CellError("the block holds no device")
    return lines


UNIT = re.compile(r"^(x[a-z0-9]+?)_(\d+)$")

# Nodes and parameters of each kit device that a cell is drawn from
SHAPES = {"sg13_lv_nmos": (4, ("w", "l")), "sg13_lv_pmos": (4, ("w", "l")),
          "rppd": (3, ("w", "l")), "cap_cmim": (2, ("w", "l"))}


def _check(line):
    if line.model not in SHAPES:
        raise CellError(f"{line.name}: no cell draws a {line.model}")
    nodes, keys = SHAPES[line.model]
    if len(line.nodes) != nodes:
        raise CellError(f"{line.name}: a {line.model} needs {nodes} nodes, not {len(line.nodes)}")
    missing = [key for key in keys if key not in line.params]
    if missing:
        raise CellError(f"{line.name}: no {', '.join(missing)}")


def _instance(name):
    match = UNIT.match(name)
    return (match.group(1), int(match.group(2))) if match else (name, 0)


def _mirror_key(line):
    """Devices that share a model, finger, length, gate, source and bulk form one mirror."""
    drain, gate, source, bulk = line.nodes
    finger = round(line.params["w"] / line.params.get("ng", 1), 12)
    return (line.model, finger, round(line.params["l"], 12), gate, source, bulk)


def block_cells(text, prefix="lna"):
    """Plans of the block's device cells, one a device, or one a mirror that shares its gate."""
    lines = parse(text)
    groups = {}
    order = []
    for line in lines:
        _check(line)
        instance, index = _instance(line.name)
        if instance not in groups:
            groups[instance] = []
            order.append(instance)
        groups[instance].append(line)

    plans = []
    mirrors = {}
    for instance in order:
        members = groups[instance]
        model = members[0].model
        if model in MOS_MODELS:
            if len(members) != 1:
                raise CellError(f"{instance} is split into {len(members)} lines")
            line = members[0]
            if line.name not in RF_ARRAYS:
                key = _mirror_key(line)
                if key in mirrors:
                    mirrors[key].append(line)
                    continue
                mirrors[key] = [line]
            plans.append(("mos", [line] if line.name in RF_ARRAYS else mirrors[_mirror_key(line)]))
        elif model == "rppd":
            plans.append(("rppd", members))
        else:
            plans.append(("cmim", members))

    cells = []
    for kind, members in plans:
        name = f"{prefix}_" + "_".join(_instance(line.name)[0] for line in members
                                        if kind == "mos" or line is members[0])
        if kind == "mos":
            cells.append(_mos(name, members))
        elif kind == "rppd":
            cells.append(_rppd(name, members))
        else:
            cells.append(_cmim(name, members))
    return cells


def _transistor(line):
    fingers = int(round(line.params.get("ng", 1)))
    return Transistor(line.name, fingers, line.params["w"] / fingers, line.params["l"], *line.nodes)


def _mos(name, members):
    devices = [_transistor(line) for line in members]
    if len(devices) == 1:
        style = "rf" if devices[0].name in RF_ARRAYS else "bias"
        rows = [[Segment(0, count)] for count in row_counts(devices[0].fingers)]
    else:
        # a mirror sits in one row, its devices side by side
        style = "bias"
        rows = [[Segment(index, device.fingers) for index, device in enumerate(devices)]]
    return MosCell(name, members[0].model, style, devices, rows)


def _rppd(name, members):
    widths = {round(line.params["w"], 12) for line in members}
    if len(widths) != 1:
        raise CellError(f"{name}: the segments of one string differ in width")
    segments = []
    for index, line in enumerate(sorted(members, key=lambda line: _instance(line.name)[1])):
        if segments and line.nodes[0] != segments[-1].second:
            raise CellError(f"{line.name}: the string is not one chain")
        segments.append(Resistor(line.name, line.params["l"], line.nodes[0], line.nodes[1]))
    return RppdCell(name, widths.pop(), segments, members[0].nodes[2])


def _cmim(name, members):
    sizes = {(round(line.params["w"], 12), round(line.params["l"], 12)) for line in members}
    nets = {tuple(line.nodes) for line in members}
    if len(sizes) != 1 or len(nets) != 1:
        raise CellError(f"{name}: the units of one capacitor differ in size or nodes")
    width, length = sizes.pop()
    top, bottom = nets.pop()
    columns = math.ceil(math.sqrt(len(members)))
    rows = math.ceil(len(members) / columns)
    return CmimCell(name, width, length, [line.name for line in members], top, bottom, rows, columns)


# ------------------------------------------------------------------------------
# Central cells of the spec
# ------------------------------------------------------------------------------

def central_cell(cell):
    """The plan of a central cell of the spec, whose nets are its port names."""
    if cell.kind == "nmos_array":
        device = Transistor("xm1", cell["fingers"], cell["finger_width"], cell["length"], "D", "G", "S", "VSS")
        return MosCell(cell.name, cell["model"], "ring", [device], [[Segment(0, cell["fingers"])]])
    if cell.kind == "rppd_string":
        count = cell["segments"]
        segments = [Resistor(f"xr{index + 1}", cell["length"],
                             "A" if index == 0 else f"n{index}", "B" if index == count - 1 else f"n{index + 1}")
                    for index in range(count)]
        return RppdCell(cell.name, cell["width"], segments)
    if cell.kind == "cmim_array":
        count = cell["rows"] * cell["columns"]
        return CmimCell(cell.name, cell["unit_width"], cell["unit_length"],
                        [f"xc{index + 1}" for index in range(count)], "TOP", "BOT", cell["rows"], cell["columns"])
    raise CellError(f"{cell.name}: kind {cell.kind} is not a central cell")
