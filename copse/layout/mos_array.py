# ==============================================================================
# mos_array.py   MOS finger arrays with dummies and rings
# ==============================================================================

import pya

from copse.layout import draw as drawing


def _um(value):
    return drawing.nm(value * 1e-6)


# ------------------------------------------------------------------------------
# Rules and sizes
# ------------------------------------------------------------------------------

CONT              = _um(0.16)
CONT_SPACE        = _um(0.18)
VIA               = _um(0.19)
VIA_SPACE         = _um(0.22)
VIA_SPACE_ARRAY   = _um(0.29)    # V1.b1, more than 3 x 3 cuts
ENDCAP            = _um(0.05)    # M1.c1, V1.c1, M2.c1
POLY_ENCLOSURE    = _um(0.07)    # Cnt.d
POLY_ACTIV        = _um(0.07)    # Gat.d
POLY_CONT_ACTIV   = _um(0.14)    # Cnt.e
ACTIV_ENCLOSURE   = _um(0.07)    # Cnt.c
M1_SPACE          = _um(0.22)    # M1.e, wide lines
METAL_SPACE       = _um(0.24)    # M2.e, wide lines
PSD_ENCLOSURE     = _um(0.10)

COLUMN            = _um(0.21)    # source and drain columns, Metal1 and Metal2
COLUMN_LEAST      = _um(0.43)    # M1.d, 0.09 um2 at the column width
SPLIT_GAP         = _um(0.40)    # source and drain Metal2 apart along a column
DRAIN_GATE_BAR    = _um(0.60)    # gate Metal1 bar that the drains cross
SOURCE_GATE_BAR   = _um(1.80)    # gate Metal1 bar that the sources cross
CONTACT_BAND      = _um(0.60)    # two rows of gate contacts in each bar
GATE_STRAP        = _um(1.20)    # gate Metal1 at the array's ends
STRAP             = _um(2.00)    # source and drain Metal2 bars
STRAP_GAP         = _um(0.30)    # strap bars to the gate ring
RING              = _um(0.50)    # ptap guard ring
RING_GAP          = _um(0.30)    # guard ring to the gate ring
PIN               = _um(2.00)


def _boxes(cell, name):
    index = drawing.layer(cell.layout(), name)
    return [shape.box for shape in cell.shapes(index).each() if shape.is_box()]


def _cuts(cell, name, left, bottom, right, top, size, space, array_space=None, limit=3):
    """Fill a region with square cuts, centred; one axis is widened for a large array."""
    def count(span, pitch_space):
        return max(0, (span + pitch_space) // (size + pitch_space))

    columns = count(right - left, space)
    rows = count(top - bottom, space)
    row_space = space
    if array_space and columns > limit and rows > limit:
        row_space = array_space
        rows = count(top - bottom, row_space)
    if columns == 0 or rows == 0:
        raise ValueError(f"no {name} fits in ({left}, {bottom}; {right}, {top})")
    x0 = left + drawing.snap((right - left - columns * size - (columns - 1) * space) // 2)
    y0 = bottom + drawing.snap((top - bottom - rows * size - (rows - 1) * row_space) // 2)
    for row in range(rows):
        for column in range(columns):
            x = x0 + column * (size + space)
            y = y0 + row * (size + row_space)
            drawing.box(cell, name, x, y, x + size, y + size)


# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------

class Unit:
    """Where the kit's PCell puts its contact columns, fingers and diffusion."""

    def __init__(self, cell):
        contacts = _boxes(cell, "Cont")
        fingers = sorted(_boxes(cell, "GatPoly"), key=lambda box: box.left)
        activ = _boxes(cell, "Activ")
        self.cell = cell
        self.columns = sorted({(box.left + box.right) // 2 for box in contacts})
        self.fingers = [(box.left, box.right) for box in fingers]
        self.bottom = min(box.bottom for box in activ)
        self.top = max(box.top for box in activ)
        self.pitch = self.columns[1] - self.columns[0]


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def draw(layout, plan):
    if plan["style"] == "ring":
        return draw_ring(layout, plan)
    raise RuntimeError(f"{plan['name']}: the {plan['style']} style is not drawn yet")


def draw_ring(layout, plan):
    """One row of an NMOS, its gate closed in a ring contacted at both ends of every finger."""
    device = plan["devices"][0]
    if plan["model"] != "sg13_lv_nmos" or len(plan["devices"]) != 1 or len(plan["rows"]) != 1:
        raise RuntimeError(f"{plan['name']}: the ring style draws one NMOS in one row")
    fingers = device["fingers"]
    if fingers % 2:
        raise RuntimeError(f"{plan['name']}: the ring style needs an even finger count, not {fingers}")
    finger_width = device["finger_width"]
    length = drawing.microns(device["length"])
    top = layout.create_cell(plan["name"])

    unit = Unit(drawing.pcell(layout, "nmos", w=drawing.microns(2 * finger_width), l=length, ng=2))
    dummy = Unit(drawing.pcell(layout, "nmos", w=drawing.microns(finger_width), l=length, ng=1))
    pitch = unit.pitch
    if dummy.pitch != pitch or len(unit.columns) != 3:
        raise RuntimeError("the nmos PCell changed its column pitch")

    # Units share their end source columns, so the array is one diffusion.
    for index in range(fingers // 2):
        drawing.place(top, unit.cell, 2 * index * pitch, 0)
    drawing.place(top, dummy.cell, -pitch, 0)
    drawing.place(top, dummy.cell, fingers * pitch, 0)

    # The columns run from the left dummy's outer diffusion to the right one's,
    # so they read S S D S ... D S S.
    centres = [unit.columns[0] + index * pitch for index in range(-1, fingers + 2)]
    sources = [index % 2 == 1 or index in (0, fingers + 2) for index in range(len(centres))]
    low, high = unit.bottom, unit.top
    first_finger = unit.fingers[0][0]
    last_finger = unit.fingers[1][1] + (fingers - 2) * pitch
    leftmost = centres[0] - COLUMN // 2
    rightmost = centres[-1] + COLUMN // 2

    # levels, bottom to top
    contact_bottom = high + POLY_CONT_ACTIV
    bridge_top = contact_bottom + CONT + ENDCAP
    gate_top = bridge_top + M1_SPACE
    gate_bottom = low - M1_SPACE
    bar_top = gate_top + DRAIN_GATE_BAR
    bar_bottom = gate_bottom - SOURCE_GATE_BAR
    source_top = bar_bottom - STRAP_GAP
    drain_bottom = bar_top + STRAP_GAP
    inner_bottom = source_top - STRAP
    inner_top = drain_bottom + STRAP
    outer_bottom = inner_bottom - RING
    outer_top = inner_top + RING

    # edges, left to right
    strap_right = leftmost - METAL_SPACE
    strap_left = strap_right - GATE_STRAP
    far_left = rightmost + METAL_SPACE
    far_right = far_left + GATE_STRAP
    inner_left = strap_left - RING_GAP
    inner_right = far_right + RING_GAP
    outer_left = inner_left - RING
    outer_right = inner_right + RING

    # ------------------------------------------------------------------------------
    # Source and drain columns
    # ------------------------------------------------------------------------------
    # Sources take Metal2 over the lower part of their columns and drains over
    # the upper part, to keep the drain-source coupling of the columns low.

    middle = drawing.snap((low + high) // 2)
    split = high - low >= 2 * (VIA + 2 * ENDCAP) + SPLIT_GAP
    source_end = middle - SPLIT_GAP // 2 if split else high
    drain_end = middle + SPLIT_GAP // 2 if split else low

    # A short column grows upwards, over the poly bar, to its least area.
    column_top = max(high, low + COLUMN_LEAST)
    for centre, source in zip(centres, sources):
        left, right = centre - COLUMN // 2, centre + COLUMN // 2
        drawing.box(top, "Metal1", left, low, right, column_top)
        if source:
            drawing.box(top, "Metal2", left, source_top - ENDCAP, right, source_end)
            _cuts(top, "Via1", left, low + ENDCAP, right, source_end - ENDCAP, VIA, VIA_SPACE)
        else:
            drawing.box(top, "Metal2", left, drain_end, right, drain_bottom + ENDCAP)
            _cuts(top, "Via1", left, drain_end + ENDCAP, right, high - ENDCAP, VIA, VIA_SPACE)

    # ------------------------------------------------------------------------------
    # Dummy gates tied to the source
    # ------------------------------------------------------------------------------

    finger_left, finger_right = dummy.fingers[0]
    for offset, pair in ((-pitch, centres[:2]), (fingers * pitch, centres[-2:])):
        centre = offset + (finger_left + finger_right) // 2
        drawing.box(top, "GatPoly", centre - CONT // 2 - POLY_ENCLOSURE, high + POLY_ACTIV,
                    centre + CONT // 2 + POLY_ENCLOSURE, contact_bottom + CONT + POLY_ENCLOSURE)
        drawing.box(top, "Cont", centre - CONT // 2, contact_bottom, centre + CONT // 2, contact_bottom + CONT)
        drawing.box(top, "Metal1", pair[0] - COLUMN // 2, high - ENDCAP, pair[1] + COLUMN // 2, bridge_top)

    # ------------------------------------------------------------------------------
    # Gate ring, contacted at both ends of every finger
    # ------------------------------------------------------------------------------
    # The drains cross the top bar, so it is kept narrow against gate-drain
    # coupling; the wide bottom bar, under the sources, carries most of the gate
    # current. The top bar clears the dummy gate ties by a Metal1 space.

    for metal_bottom, metal_top, contacts_bottom, contacts_top, poly_bottom, poly_top in (
            (gate_top, bar_top, gate_top, gate_top + CONTACT_BAND,
             high + POLY_ACTIV, gate_top + CONTACT_BAND - ENDCAP + POLY_ENCLOSURE),
            (bar_bottom, gate_bottom, gate_bottom - CONTACT_BAND, gate_bottom,
             gate_bottom - CONTACT_BAND + ENDCAP - POLY_ENCLOSURE, low - POLY_ACTIV)):
        drawing.box(top, "GatPoly", first_finger, poly_bottom, last_finger, poly_top)
        drawing.box(top, "Metal1", strap_left, metal_bottom, far_right, metal_top)
        _cuts(top, "Cont", first_finger + POLY_ENCLOSURE, contacts_bottom + ENDCAP,
              last_finger - POLY_ENCLOSURE, contacts_top - ENDCAP, CONT, CONT_SPACE)

    for left, right in ((strap_left, strap_right), (far_left, far_right)):
        drawing.box(top, "Metal1", left, bar_bottom, right, bar_top)

    # ------------------------------------------------------------------------------
    # Guard ring
    # ------------------------------------------------------------------------------

    drawing.ptap_ring(top, pya.Box(inner_left, inner_bottom, inner_right, inner_top), RING, PSD_ENCLOSURE)

    # ------------------------------------------------------------------------------
    # Port straps
    # ------------------------------------------------------------------------------

    drawing.box(top, "Metal2", strap_left, outer_bottom, far_right, source_top)
    drawing.box(top, "Metal2", strap_left, drain_bottom, far_right, outer_top)
    drawing.box(top, "Metal2", outer_left, bar_bottom, strap_right, bar_top)
    _cuts(top, "Via1", strap_left + ENDCAP, bar_bottom + ENDCAP, strap_right - ENDCAP,
          bar_top - ENDCAP, VIA, VIA_SPACE, VIA_SPACE_ARRAY)

    # ports
    centre = drawing.snap((strap_left + far_right) // 2)
    half = PIN // 2
    return top, [
        drawing.port(top, device["drain"], device["drain"], "Metal2",
                     pya.Box(centre - half, inner_top, centre + half, outer_top), "top"),
        drawing.port(top, device["source"], device["source"], "Metal2",
                     pya.Box(centre - half, outer_bottom, centre + half, inner_bottom), "bottom"),
        drawing.port(top, device["gate"], device["gate"], "Metal2",
                     pya.Box(outer_left, middle - half, inner_left, middle + half), "left"),
        drawing.port(top, plan["ring"], plan["ring"], "Metal1",
                     pya.Box(inner_right, middle - half, outer_right, middle + half), "right"),
    ]
