# ==============================================================================
# spec.py   design inputs and cell sizes from specs/uwb_rx.toml
# ==============================================================================

import re
import tomllib
from dataclasses import dataclass, field

from copse import units

KITS     = ("ihp-sg13g2",)
GRID     = 5e-9
MIM_AREA = 1.3e-12


class SpecError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------
# Each key maps to (type, least, greatest); a value type is a SPICE number.

SECTIONS = {
    "block": {
        "lna":              ("name", None, None),
    },
    "band": {
        "start":            ("value", 1e6, 100e9),
        "stop":             ("value", 1e6, 100e9),
    },
    "pulse": {
        "shape":            ("choice", ("doublet",), None),
        "sigma":            ("value", 1e-12, 100e-9),
    },
    "source": {
        "resistance":       ("value", 1.0, 1e4),
    },
    "supply": {
        "vdd":              ("value", 0.5, 1.65),
    },
    "offchip": {
        "la":               ("value", 0.0, 100e-9),
        "la_q":             ("value", 1.0, 1000.0),
        "la_q_frequency":   ("value", 1e6, 100e9),
        "dc_block":         ("value", 1e-12, 1e-6),
        "pad":              ("value", 0.0, 10e-12),
        "port":             ("value", 1.0, 1e4),
        "iref":             ("value", 1e-7, 1e-2),
    },
}

# Least sizes are the kit's device limits; a finger under 0.3 um must sit on a
# 10 nm grid, because the PCell draws it without contacts otherwise.
CELL_KINDS = {
    "nmos_array": {
        "model":            ("choice", ("sg13_lv_nmos",), None),
        "length":           ("length", 0.13e-6, 10e-6),
        "finger_width":     ("finger", 0.15e-6, 10e-6),
        "fingers":          ("even", 2, 1000),
    },
    "cmim_array": {
        "unit_width":       ("length", 1.14e-6, 75e-6),
        "unit_length":      ("length", 1.14e-6, 75e-6),
        "rows":             ("count", 1, 64),
        "columns":          ("count", 1, 64),
    },
    "rppd_string": {
        "width":            ("length", 0.5e-6, 100e-6),
        "length":           ("length", 0.5e-6, 1000e-6),
        "segments":         ("count", 1, 100),
    },
}

# A block holds kit devices only. Its kind fixes the instances and the device of
# each, and its template the nodes. The netlister sizes rppd and cap_cmim from
# these values, and 5 fF is a square cap_cmim unit well over 1.3 um2.
DEVICES = {
    "nmos": {
        "fingers":          ("count", 1, 1000),
        "finger_width":     ("finger", 0.15e-6, 10e-6),
        "length":           ("length", 0.13e-6, 10e-6),
    },
    "pmos": {
        "fingers":          ("count", 1, 1000),
        "finger_width":     ("finger", 0.15e-6, 10e-6),
        "length":           ("length", 0.13e-6, 10e-6),
    },
    "rppd": {
        "resistance":       ("value", 10.0, 500e3),
        "width":            ("length", 0.5e-6, 100e-6),
    },
    "cmim": {
        "capacitance":      ("value", 5e-15, 50e-12),
    },
}

# The current-reuse core, and its bias as first simulated, as one that tracks
# the core's own level, and as one that holds the core current to IREF
SIGNAL = {
    # core
    "m1":   "nmos",
    "m2":   "nmos",
    "mp":   "pmos",
    "cp":   "cmim",
    "rbp":  "rppd",
    "cm":   "cmim",
    "rf":   "rppd",
    "rg":   "rppd",
}
CORES = {}
CORES["first"] = {
    **SIGNAL,
    # reference
    "mn0":  "nmos",
    "mn1":  "nmos",
    "mp0":  "pmos",
    "mp1":  "pmos",
    # cascode gate
    "rc":   "rppd",
    "mcd":  "nmos",
    "cvc":  "cmim",
}
CORES["tracking"] = {
    **SIGNAL,
    # reference
    "mn0":  "nmos",
    "mn1":  "nmos",
    "mp0":  "pmos",
    "mn2":  "nmos",
    "mq0":  "pmos",
    # cascode gate from a tap of x and a VGS2 replica
    "mp1":  "pmos",
    "m2r":  "nmos",
    "mn3":  "nmos",
    "rv1":  "rppd",
    "rv2":  "rppd",
    "rc":   "rppd",
    "cvc":  "cmim",
}
CORES["held"] = {
    # core, the feedback DC-blocked
    **SIGNAL,
    "cf":   "cmim",
    # PMOS gate level, a fixed drop under x
    "rv0":  "rppd",
    "mns":  "nmos",
    # input bias, IREF into a diode at the density of m1
    "mnd":  "nmos",
    "m2d":  "nmos",
    "cg":   "cmim",
    # reference, low density for the PMOS sources
    "mn2":  "nmos",
    "mq0":  "pmos",
    # cascode gate, a fixed drop plus a VGS2 replica
    "mp1":  "pmos",
    "m2r":  "nmos",
    "rv2":  "rppd",
    "rc":   "rppd",
    "cvc":  "cmim",
}

# The super source follower, after its replica
FOLLOWER = {
    "c3":   "cmim",
    "r3":   "rppd",
    "m3":   "nmos",
    "rd":   "rppd",
    "c4":   "cmim",
    "r4":   "rppd",
    "m4":   "nmos",
}

# The output stage of each candidate
STAGES = {
    "current_reuse_ssf": {
        # follower replica
        "mpr":  "pmos",
        "m3r":  "nmos",
        "rr":   "rppd",
        **FOLLOWER,
    },
    "current_reuse_ssf_resistor_fed": {
        # follower replica fed from VDD through a resistor
        "rpr":  "rppd",
        "m3r":  "nmos",
        "rr":   "rppd",
        **FOLLOWER,
    },
    "current_reuse_class_a": {
        # follower replica
        "mpr":  "pmos",
        "m3r":  "nmos",
        "rr":   "rppd",
        # follower and sink
        "c3":   "cmim",
        "r3":   "rppd",
        "m3":   "nmos",
        "r4":   "rppd",
        "c4":   "cmim",
        "m4":   "nmos",
    },
    "current_reuse_push_pull": {
        # pull-up follower
        "c3":   "cmim",
        "r3":   "rppd",
        "m3":   "nmos",
        "rdn":  "rppd",
        # pull-down follower
        "c3p":  "cmim",
        "r3p":  "rppd",
        "m3p":  "pmos",
        "rdp":  "rppd",
        "co":   "cmim",
        # sink and source
        "c4":   "cmim",
        "r4":   "rppd",
        "m4":   "nmos",
        "c5":   "cmim",
        "r5":   "rppd",
        "m5":   "pmos",
    },
}

BLOCK_KINDS = tuple(STAGES)


def instances(kind, core):
    """Every instance of a candidate and its device."""
    return {**CORES[core], **STAGES[kind]}

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    kind: str
    values: dict
    core: str = ""
    la: float = None
    iref: float = None

    def __getitem__(self, key):
        return self.values[key]


@dataclass
class Spec:
    path: str
    kit: str
    sections: dict
    cells: list = field(default_factory=list)

    @property
    def block(self):
        """The candidate written as the block lna."""
        return self.cell(self.sections["block"]["lna"])

    def candidates(self):
        return [cell for cell in self.cells if cell.kind in BLOCK_KINDS]

    def cell(self, name):
        if name == "lna" and all(cell.name != name for cell in self.cells):
            name = self.sections["block"]["lna"]
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise SpecError(f"{self.path}: no cell named {name!r}")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _check(where, key, raw, rule, errors):
    kind, least, greatest = rule

    if kind == "name":
        if not isinstance(raw, str) or not NAME.match(raw):
            errors.append(f"{where}.{key} = {raw!r}: must name a cell")
        return raw

    if kind == "choice":
        if raw not in least:
            errors.append(f"{where}.{key} = {raw!r}: must be one of {', '.join(least)}")
        return raw

    if kind in ("count", "even"):
        if isinstance(raw, bool) or not isinstance(raw, int):
            errors.append(f"{where}.{key} = {raw!r}: must be a whole number")
            return None
        if raw < least or raw > greatest:
            errors.append(f"{where}.{key} = {raw}: must lie from {least} to {greatest}")
        elif kind == "even" and raw % 2:
            errors.append(f"{where}.{key} = {raw}: must be even, so that both ends are sources")
        return raw

    try:
        value = units.parse(raw)
    except ValueError as error:
        errors.append(f"{where}.{key}: {error}")
        return None
    if value < least * (1 - 1e-9) or value > greatest * (1 + 1e-9):
        errors.append(f"{where}.{key} = {raw!r}: must lie from {units.spice(least)} to {units.spice(greatest)}")
    elif kind in ("length", "finger") and not _on_grid(value, GRID):
        errors.append(f"{where}.{key} = {raw!r}: must lie on the 5 nm grid")
    elif kind == "finger" and value < 0.3e-6 and not _on_grid(value, 2 * GRID):
        errors.append(f"{where}.{key} = {raw!r}: a finger under 0.3 um must be a multiple of 10 nm")
    return value


def _section(where, table, schema, errors):
    values = {}
    for key in table:
        if key not in schema:
            errors.append(f"{where}: unknown key {key!r}")
    for key, rule in schema.items():
        if key not in table:
            errors.append(f"{where}: missing key {key!r}")
            continue
        values[key] = _check(where, key, table[key], rule, errors)
    return values


def _instances(where, body, instances, errors):
    values = {}
    for name in body:
        if name not in instances:
            errors.append(f"{where}: unknown instance {name!r}")
    for name, device in instances.items():
        if name not in body:
            errors.append(f"{where}: missing instance {name!r} ({device})")
            continue
        table = body[name]
        if not isinstance(table, dict):
            errors.append(f"{where}.{name} = {table!r}: must be a table of {', '.join(DEVICES[device])}")
            continue
        values[name] = _section(f"{where}.{name}", table, DEVICES[device], errors)
    return values


def check(data, path="<spec>"):
    """Check a parsed spec table and return the Spec, or raise with every fault."""
    errors = []
    known = {"kit", "cell", *SECTIONS}
    for key in data:
        if key not in known:
            errors.append(f"{path}: unknown key {key!r}")

    kit = data.get("kit")
    if kit is None:
        errors.append(f"{path}: missing key 'kit'")
    elif kit not in KITS:
        errors.append(f"{path}: kit {kit!r} is not one that COPSE draws for ({', '.join(KITS)})")

    sections = {}
    for name, schema in SECTIONS.items():
        table = data.get(name)
        if not isinstance(table, dict):
            errors.append(f"{path}: missing table [{name}]")
            continue
        sections[name] = _section(name, table, schema, errors)

    band = sections.get("band", {})
    if band.get("start") and band.get("stop") and band["start"] >= band["stop"]:
        errors.append("band: start must lie below stop")

    cells = []
    seen = set()
    entries = data.get("cell", [])
    if not isinstance(entries, list):
        errors.append(f"{path}: cell must be an array of tables ([[cell]])")
        entries = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            errors.append(f"{path}: cell entry {index} is not a table")
            continue
        name = entry.get("name")
        where = f"cell {name or index}"
        if not isinstance(name, str) or not NAME.match(name):
            errors.append(f"{where}: name must be lower case letters, digits and _")
            continue
        if name in seen:
            errors.append(f"{where}: named twice")
        seen.add(name)
        kind = entry.get("kind")
        body = {key: value for key, value in entry.items() if key not in ("name", "kind")}
        if kind in BLOCK_KINDS:
            core = body.pop("core", None)
            if core not in CORES:
                errors.append(f"{where}: core {core!r} is not one of {', '.join(CORES)}")
                continue
            # a candidate sized with its own series inductor or reference carries it
            own = {key: _check(where, key, body.pop(key), SECTIONS["offchip"][key], errors)
                   for key in ("la", "iref") if key in body}
            cells.append(Cell(name, kind, _instances(where, body, instances(kind, core), errors), core,
                              own.get("la"), own.get("iref")))
            continue
        if kind not in CELL_KINDS:
            errors.append(f"{where}: kind {kind!r} is not one of {', '.join([*CELL_KINDS, *BLOCK_KINDS])}")
            continue
        values = _section(where, body, CELL_KINDS[kind], errors)
        if kind == "cmim_array" and values.get("unit_width") and values.get("unit_length"):
            area = values["unit_width"] * values["unit_length"]
            if area < MIM_AREA * (1 - 1e-9):
                errors.append(f"{where}: a unit of {area * 1e12:.5g} um2 is under the least MIM area of 1.3 um2")
        cells.append(Cell(name, kind, values))

    chosen = sections.get("block", {}).get("lna")
    if chosen is not None and not any(cell.name == chosen and cell.kind in BLOCK_KINDS for cell in cells):
        errors.append(f"block.lna = {chosen!r}: names no candidate of the block ({', '.join(BLOCK_KINDS)})")

    if errors:
        raise SpecError("\n".join(errors))
    return Spec(path, kit, sections, cells)


def parse(text, path="<spec>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None
    return check(data, path)


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    return parse(text, str(path))
