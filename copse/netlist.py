# ==============================================================================
# netlist.py   SPICE netlister for the cells and the block
# ==============================================================================

import json
import math
import pathlib

import jinja2

from copse import cells as plans
from copse import spec as specs
from copse import units

TEMPLATES = pathlib.Path(__file__).parent / "templates"

PORTS = {
    "nmos_array":                      ("D", "G", "S", "VSS"),
    "cmim_array":                      ("TOP", "BOT"),
    "rppd_string":                     ("A", "B", "VSS"),
    "current_reuse_ssf":               ("RFIN", "OUT", "IREF", "VDD", "VSS"),
    "current_reuse_ssf_resistor_fed":  ("RFIN", "OUT", "IREF", "VDD", "VSS"),
    "current_reuse_class_a":           ("RFIN", "OUT", "IREF", "VDD", "VSS"),
    "current_reuse_push_pull":         ("RFIN", "OUT", "IREF", "VDD", "VSS"),
}

MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "rppd": "rppd",
    "cmim": "cap_cmim",
}

# ------------------------------------------------------------------------------
# Kit passives at res_typ and cap_typ
# ------------------------------------------------------------------------------
# From libs.tech/ngspice/models: cornerRES.lib (rsh_rppd), resistors_mod.lib
# (subcircuit rppd and model res_rppd), cornerCAP.lib (cap_carea) and
# capacitors_mod.lib (model cmim_core). The rppd width is widened twice, by
# 6 nm in the subcircuit's weff and by 6 nm more as the r3_cmc xw.

RPPD_SHEET  = 260.0             # ohm per square
RPPD_END    = 35e-6             # ohm m per end contact, rzspec
RPPD_WIDEN  = 12e-9             # m
RPPD_LENGTH = (0.5e-6, 1000e-6)

# A longer rppd is drawn as straight segments in series, each at most this long.
# The feedback and divider resistors set the input match, so they stay single:
# split, their added heads would move them by several percent.
RPPD_SEGMENT = 20e-6
SINGLE       = ("rf", "rg")

CMIM_AREA   = 1.5e-3            # F/m2, cap_carea
CMIM_EDGE   = 40e-12            # F/m, CJSW
CMIM_SIDE   = 75e-6             # greatest square, MIM.g of 5625 um2

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_cells = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

# Manifest of every cell that the tiler draws, beside the schematics
MANIFEST = "cells.json"


# ------------------------------------------------------------------------------
# Passive sizes
# ------------------------------------------------------------------------------

def _snap(value):
    return round(value / specs.GRID) * specs.GRID


def rppd_resistance(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDEN) + 2 * RPPD_END / width


def rppd_length(resistance, width):
    """Drawn length of one rppd (b=0) of the given width, on the grid."""
    body = resistance - 2 * RPPD_END / width
    return _snap(body * (width + RPPD_WIDEN) / RPPD_SHEET)


def rppd_segments(resistance, width, single=False):
    """Equal series segments for a resistance, as (count, length of each on the grid).

    Each segment carries its own two heads, so the length of each is found for
    its share of the value rather than divided from the single length.
    """
    count = 1
    if not single:
        while rppd_length(resistance / count, width) > RPPD_SEGMENT:
            count += 1
    return count, rppd_length(resistance / count, width)


def cmim_capacitance(side):
    return CMIM_AREA * side ** 2 + 4 * CMIM_EDGE * side


def cmim_units(capacitance):
    """Equal square units for a capacitance, as (count, side on the grid)."""
    count = max(1, math.ceil(capacitance / cmim_capacitance(CMIM_SIDE) - 1e-9))
    share = capacitance / count
    side = (-4 * CMIM_EDGE + math.sqrt((4 * CMIM_EDGE) ** 2 + 4 * CMIM_AREA * share)) / (2 * CMIM_AREA)
    return count, _snap(side)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def _part(where, name, device, values):
    part = {"model": MODELS[device], "count": 1}
    if device in ("nmos", "pmos"):
        part["w"] = units.spice(values["fingers"] * values["finger_width"])
        part["l"] = units.spice(values["length"])
        part["ng"] = values["fingers"]
    elif device == "rppd":
        resistance, width = values["resistance"], values["width"]
        count, length = rppd_segments(resistance, width, name in SINGLE)
        part["count"] = count
        if not RPPD_LENGTH[0] <= length <= RPPD_LENGTH[1]:
            least, greatest = (units.spice(limit) for limit in RPPD_LENGTH)
            raise specs.SpecError(f"{where}: {units.spice(resistance)} ohm at {units.spice(width)} needs an rppd "
                                  f"{units.spice(length)} long, outside {least} to {greatest}")
        part["w"] = units.spice(width)
        part["l"] = units.spice(length)
    else:
        count, side = cmim_units(values["capacitance"])
        part["count"] = count
        part["w"] = part["l"] = units.spice(side)
    return part


def _view(cell):
    view = {"name": cell.name}
    if cell.kind in specs.BLOCK_KINDS:
        devices = specs.instances(cell.kind, cell.core)
        view["parts"] = {name: _part(f"cell {cell.name}.{name}", name, devices[name], values)
                         for name, values in cell.values.items()}
        view["candidate"], view["name"], view["core"] = cell.name, "lna", cell.core
        return view
    for key, value in cell.values.items():
        view[key] = units.spice(value) if isinstance(value, float) else value
    if cell.kind == "nmos_array":
        view["width"] = units.spice(cell["finger_width"] * cell["fingers"])
    return view


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def render(spec, cell):
    if cell.kind in specs.CELL_KINDS:
        return render_plan(spec, plans.central_cell(cell))
    template = _environment.get_template(f"{cell.kind}.spice.j2")
    return template.render(cell=_view(cell), source=spec.path)


def describe(plan):
    """The title of a cell's schematic."""
    if plan.kind == "mos_array":
        sizes = ", ".join(f"{device.name} {device.fingers} x {units.spice(device.finger_width)}m "
                          f"L {units.spice(device.length)}m" for device in plan.devices)
        rows = len(plan.rows)
        return f"{plan.model} array, {sizes}, {rows} row{'s' if rows > 1 else ''}, a dummy finger at each end"
    if plan.kind == "rppd_string":
        count = len(plan.segments)
        return (f"rppd string of {count} segment{'s' if count > 1 else ''} of {units.spice(plan.width)}m x "
                f"{units.spice(plan.segments[0].length)}m in series, a dummy segment each side")
    count = len(plan.units)
    return (f"cap_cmim array of {count} unit{'s' if count > 1 else ''} of {units.spice(plan.unit_width)}m x "
            f"{units.spice(plan.unit_length)}m, top plate on {plan.top}")


def render_plan(spec, plan):
    template = _cells.get_template("device_cell.spice.j2")
    dummies = plans.dummies(plan) if plan.kind == "mos_array" else []
    return template.render(plan=plan, ports=plans.ports(plan), dummies=dummies, about=describe(plan),
                           source=spec.path, spice=units.spice)


def device_cells(spec, block=None):
    """Plans of the device cells of the chosen block (or of another candidate)."""
    chosen = spec.block if block is None else spec.cell(block)
    try:
        return plans.block_cells(render(spec, chosen))
    except plans.CellError as error:
        raise specs.SpecError(f"cell {chosen.name}: {error}") from None


def offchip(spec, cell=None):
    """The benches' off-chip network as one .param line, with the candidate's own La
    and IREF where it has them."""
    values = spec.sections["offchip"]
    la = values["la"] if cell is None or cell.la is None else cell.la
    iref = values["iref"] if cell is None or cell.iref is None else cell.iref
    series = 2 * math.pi * values["la_q_frequency"] * la / values["la_q"]
    params = {
        "la":     la,
        "rla":    series,
        "cblock": values["dc_block"],
        "cpad":   values["pad"],
        "rport":  values["port"],
        "iref":   iref,
    }
    line = " ".join(f"{name}={units.spice(value)}" for name, value in params.items())
    return f"* off-chip network of the benches, written by copse build from {spec.path}\n.param {line}\n"


def probes(spec, cell):
    """ngspice lists of the block's transistors, for the margins bench."""
    devices = specs.instances(cell.kind, cell.core)
    lines = [f"* transistors of {cell.name}, written by copse build from {spec.path}"]
    for kind in ("nmos", "pmos"):
        names = " ".join(f"x{name}" for name, device in devices.items() if device == kind)
        lines.append(f"set {kind} = ( {names} )")
    return "\n".join(lines) + "\n"


def write(spec, folder, benches=None, block=None):
    """Render every file first, then write, so that a failure writes nothing.

    Each candidate of the block goes to its own file in candidates/ beside the
    folder, and the chosen one to lna.spice in the folder."""
    folder = pathlib.Path(folder)
    candidates = folder.parent / "candidates"
    texts = {}
    for cell in spec.cells:
        place = candidates if cell.kind in specs.BLOCK_KINDS else folder
        texts[place / f"{cell.name}.spice"] = render(spec, cell)
    chosen = spec.block if block is None else spec.cell(block)
    if chosen.kind not in specs.BLOCK_KINDS:
        raise specs.SpecError(f"{chosen.name} is not a candidate of the block")
    texts[folder / "lna.spice"] = render(spec, chosen)

    # device cells of the block, and the manifest of every cell for the tiler
    drawn = [plans.central_cell(cell) for cell in spec.cells if cell.kind in specs.CELL_KINDS]
    drawn += device_cells(spec, chosen.name)
    for plan in drawn:
        texts[folder / f"{plan.name}.spice"] = render_plan(spec, plan)
    manifest = {"written_by": f"copse build from {spec.path}", "cells": [plans.to_dict(plan) for plan in drawn]}
    texts[folder / MANIFEST] = json.dumps(manifest, indent=1) + "\n"
    if benches is not None:
        texts[pathlib.Path(benches) / "offchip.spice"] = offchip(spec, chosen)
        texts[pathlib.Path(benches) / "probes.spice"] = probes(spec, chosen)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)
