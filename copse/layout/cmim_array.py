# ==============================================================================
# cmim_array.py   cap_cmim unit array with Metal5 and TopMetal1 straps
# ==============================================================================

import pya

from copse.layout import draw as drawing

# ------------------------------------------------------------------------------
# Kit rules (m)
# ------------------------------------------------------------------------------

MIM_WIDTH          = 1.14e-6     # MIM.a
MIM_SPACE          = 0.60e-6     # MIM.b
METAL5_ENCLOSURE   = 0.60e-6     # MIM.c, drawn by the PCell
METAL5_SPACE       = 0.60e-6     # M5.f, the wide-line space
TOPMETAL1_WIDTH    = 1.64e-6     # TM1.a
TOPMETAL1_SPACE    = 1.64e-6     # TM1.b

# ------------------------------------------------------------------------------
# Array geometry (m)
# ------------------------------------------------------------------------------
# Every top plate is covered by a TopMetal1 square that overhangs its MIM, so
# that a 1.14 um unit still meets TM1.a. Units are then spaced by the widest of
# the three gaps: covers 1.64 um apart, which holds MIMs 2.14 um apart and
# bottom plates 0.94 um apart. The pitch is the unit side plus this spacing.

TOPMETAL1_OVERHANG = (TOPMETAL1_WIDTH - MIM_WIDTH) / 2
UNIT_SPACING       = max(TOPMETAL1_SPACE + 2 * TOPMETAL1_OVERHANG,
                         METAL5_SPACE + 2 * METAL5_ENCLOSURE,
                         MIM_SPACE)
STRAP_WIDTH        = 2.00e-6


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


def draw_array(layout, name, unit_width, unit_length, rows, columns, top_net, bottom_net):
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
    for row in range(rows):
        for column in range(columns):
            x = column * pitch_x
            y = row * pitch_y
            drawing.place(top, unit, x, y)
            covers[row, column] = (x - overhang, y - overhang, x + width + overhang, y + length + overhang)
            plates[row, column] = (x - enclosure, y - enclosure, x + width + enclosure, y + length + enclosure)
            drawing.box(top, "TopMetal1", *covers[row, column])

    # straps between neighbours
    for metal, squares in (("TopMetal1", covers), ("Metal5", plates)):
        for (row, column), square in squares.items():
            side = min(square[2] - square[0], square[3] - square[1])
            strap = drawing.snap(min(side, drawing.nm(STRAP_WIDTH)))
            if column + 1 < columns:
                _strap(top, metal, square, squares[row, column + 1], True, strap)
            if row + 1 < rows:
                _strap(top, metal, square, squares[row + 1, column], False, strap)

    # ports on the first unit, outside its MIM
    return top, [
        drawing.port(top, top_net, top_net, "TopMetal1", pya.Box(-overhang, 0, 0, length), "left"),
        drawing.port(top, bottom_net, bottom_net, "Metal5", pya.Box(0, -enclosure, width, -overhang), "bottom"),
    ]


def draw(layout, plan):
    return draw_array(layout, plan["name"], plan["unit_width"], plan["unit_length"], plan["rows"],
                      plan["columns"], plan["top"], plan["bottom"])
