# ==============================================================================
# cmim_array.py   cap_cmim unit array with Metal5 and TopMetal1 straps
# ==============================================================================

import numbers

import pya

from copse.layout import draw as drawing

# ------------------------------------------------------------------------------
# Kit rules (m)
# ------------------------------------------------------------------------------

MIM_WIDTH          = 1.14e-6     # MIM.a
MIM_SPACE          = 0.60e-6     # MIM.b
METAL5_ENCLOSURE   = 0.60e-6     # MIM.c, drawn by the PCell
TOPMETAL1_TO_MIM   = 0.60e-6     # MIM.e
MIM_AREA           = 1.30e-12    # MIM.f, m2
MIM_SIDE           = 75e-6       # MIM.g, 5625 um2 as a square
METAL5_SPACE       = 0.60e-6     # M5.f, the wide-line space
TOPMETAL1_WIDTH    = 1.64e-6     # TM1.a
TOPMETAL1_SPACE    = 1.64e-6     # TM1.b

# ------------------------------------------------------------------------------
# Array geometry (m)
# ------------------------------------------------------------------------------
# Every top plate is covered by a TopMetal1 square that overhangs its MIM, so
# that a 1.14 um unit still meets TM1.a. Units are then spaced by the widest of
# the gaps: covers 1.64 um apart, which holds MIMs 2.14 um apart, each cover
# 1.89 um from the next MIM and bottom plates 0.94 um apart. The pitch is the
# unit side plus this spacing.

TOPMETAL1_OVERHANG = (TOPMETAL1_WIDTH - MIM_WIDTH) / 2
UNIT_SPACING       = max(TOPMETAL1_SPACE + 2 * TOPMETAL1_OVERHANG,
                         TOPMETAL1_TO_MIM + TOPMETAL1_OVERHANG,
                         METAL5_SPACE + 2 * METAL5_ENCLOSURE,
                         MIM_SPACE)
STRAP_WIDTH        = 2.00e-6

PLAN_KEYS = ("name", "unit_width", "unit_length", "units", "top", "bottom", "rows", "columns")


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _count(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def check(plan):
    """Refuse a plan that the kit cannot draw, before any cell is made."""
    if not isinstance(plan, dict):
        raise ValueError(f"a cmim_array plan is a table, not {type(plan).__name__}")
    name = plan.get("name", "cmim_array")
    missing = [key for key in PLAN_KEYS if key not in plan]
    if missing:
        raise ValueError(f"{name}: the plan lacks {', '.join(missing)}")

    # unit size
    for key in ("unit_width", "unit_length"):
        side = plan[key]
        if not _number(side):
            raise ValueError(f"{name}: {key} {side!r} is not a number")
        if side < MIM_WIDTH * (1 - 1e-9):
            raise ValueError(f"{name}: {key} of {side * 1e6:.6g} um is under the least MIM side of 1.14 um (MIM.a)")
        if side > MIM_SIDE * (1 + 1e-9):
            raise ValueError(f"{name}: {key} of {side * 1e6:.6g} um is over the greatest unit side of 75 um (MIM.g)")
        if drawing.nm(side) % drawing.GRID:
            raise ValueError(f"{name}: {key} of {side * 1e6:.6g} um is off the {drawing.GRID} nm grid")
    area = plan["unit_width"] * plan["unit_length"]
    if area < MIM_AREA * (1 - 1e-9):
        raise ValueError(f"{name}: a unit of {area * 1e12:.5g} um2 is under the least MIM area of 1.3 um2 (MIM.f)")

    # units and grid
    units = plan["units"]
    if not isinstance(units, list) or not all(isinstance(unit, str) and unit for unit in units):
        raise ValueError(f"{name}: units must be a list of instance names, not {units!r}")
    if not units:
        raise ValueError(f"{name}: the plan holds no unit")
    if len(set(units)) != len(units):
        raise ValueError(f"{name}: a unit is named twice in {', '.join(units)}")
    for key in ("rows", "columns"):
        if not _count(plan[key]) or plan[key] < 1:
            raise ValueError(f"{name}: {key} {plan[key]!r} is not a count of at least 1")
    places = plan["rows"] * plan["columns"]
    if places < len(units):
        raise ValueError(f"{name}: {len(units)} units do not fit in {plan['rows']} x {plan['columns']} places")

    # nets
    for key in ("top", "bottom"):
        if not isinstance(plan[key], str) or not plan[key]:
            raise ValueError(f"{name}: the {key} net {plan[key]!r} is not a name")
    if plan["top"] == plan["bottom"]:
        raise ValueError(f"{name}: both plates are on {plan['top']}")


def places(columns, count):
    """The (row, column) of each unit, filled row by row from the bottom left.

    A row is started only once the row under it is full, so every unit but the
    first has a neighbour on its left or below it, and the straps reach them all.
    """
    return [divmod(index, columns) for index in range(count)]


# ------------------------------------------------------------------------------
# Tiler
# ------------------------------------------------------------------------------

def _strap(cell, metal, first, second, horizontal, width):
    """Bridge two facing plates (left, bottom, right, top) across their gap."""
    if horizontal:
        start = first[1] + drawing.snap((first[3] - first[1] - width) // 2)
        drawing.box(cell, metal, first[2], start, second[0], start + width)
    else:
        start = first[0] + drawing.snap((first[2] - first[0] - width) // 2)
        drawing.box(cell, metal, start, first[3], start + width, second[1])


def draw_array(layout, name, unit_width, unit_length, count, columns, top_net, bottom_net):
    top = layout.create_cell(name)
    unit = drawing.pcell(layout, "cmim", w=drawing.microns(unit_width), l=drawing.microns(unit_length))

    width = drawing.nm(unit_width)
    length = drawing.nm(unit_length)
    spacing = drawing.nm(UNIT_SPACING)
    pitch_x = width + spacing
    pitch_y = length + spacing
    overhang = drawing.nm(TOPMETAL1_OVERHANG)
    enclosure = drawing.nm(METAL5_ENCLOSURE)

    # units and their plates
    covers = {}
    plates = {}
    for row, column in places(columns, count):
        x = column * pitch_x
        y = row * pitch_y
        drawing.place(top, unit, x, y)
        covers[row, column] = (x - overhang, y - overhang, x + width + overhang, y + length + overhang)
        plates[row, column] = (x - enclosure, y - enclosure, x + width + enclosure, y + length + enclosure)
        drawing.box(top, "TopMetal1", *covers[row, column])

    # straps between neighbours, in the gaps only
    for metal, squares in (("TopMetal1", covers), ("Metal5", plates)):
        for (row, column), square in squares.items():
            side = min(square[2] - square[0], square[3] - square[1])
            strap = drawing.snap(min(side, drawing.nm(STRAP_WIDTH)))
            if (row, column + 1) in squares:
                _strap(top, metal, square, squares[row, column + 1], True, strap)
            if (row + 1, column) in squares:
                _strap(top, metal, square, squares[row + 1, column], False, strap)

    # ports at the first unit, off its MIM
    # The top plate's cover is carried out to the bottom plate's edge on the
    # left, so that both ports lie on the outline of the array.
    top_pin = pya.Box(-enclosure, -overhang, -overhang, length + overhang)
    bottom_pin = pya.Box(0, -enclosure, width, -overhang)
    drawing.box(top, "TopMetal1", top_pin.left, top_pin.bottom, top_pin.right, top_pin.top)
    drawing.box(top, "Metal5", bottom_pin.left, bottom_pin.bottom, bottom_pin.right, bottom_pin.top)
    return top, [
        drawing.port(top, top_net, top_net, "TopMetal1", top_pin, "left"),
        drawing.port(top, bottom_net, bottom_net, "Metal5", bottom_pin, "bottom"),
    ]


def draw(layout, plan):
    check(plan)
    return draw_array(layout, plan["name"], plan["unit_width"], plan["unit_length"], len(plan["units"]),
                      plan["columns"], plan["top"], plan["bottom"])
