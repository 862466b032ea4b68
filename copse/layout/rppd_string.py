# ==============================================================================
# rppd_string.py   serpentine rppd string in a ptap guard ring
# ==============================================================================

import pya

from copse.layout import draw as drawing

# ------------------------------------------------------------------------------
# Rules (nm)
# ------------------------------------------------------------------------------
# The PCell's SalBlock overhangs the poly by Sal.c, and neighbouring segments
# are kept Sal.b apart at the SalBlock. Their pSD (pSD.b) and EXTBlock (EXT.b)
# then clear each other too, with nothing merged between devices.

SALBLOCK_OVERHANG = 200
SALBLOCK_SPACE    = 420
EXTBLOCK_TO_PSD   = 310
TIE_WIDTH         = 360


def _heads(segment):
    """The PCell's two Metal1 terminal boxes, bottom one first."""
    metal = drawing.layer(segment.layout(), "Metal1")
    boxes = [shape.box for shape in segment.shapes(metal).each() if shape.is_box()]
    if len(boxes) != 2:
        raise RuntimeError(f"rppd PCell drew {len(boxes)} Metal1 boxes, expected 2")
    return sorted(boxes, key=lambda box: box.bottom)


def draw(layout, cell):
    width = drawing.nm(cell["width"])
    segments = cell["segments"]
    top = layout.create_cell("rppd_string")

    # segments
    segment = drawing.pcell(layout, "rppd", w=drawing.microns(cell["width"]), l=drawing.microns(cell["length"]), b="0")
    pitch = width + 2 * SALBLOCK_OVERHANG + SALBLOCK_SPACE
    for index in range(segments):
        drawing.place(top, segment, index * pitch, 0)

    # serpentine straps
    # Straps alternate top and bottom, so the last free end is at the top for
    # an odd count.
    bottom_head, top_head = _heads(segment)
    for index in range(segments - 1):
        head = top_head if index % 2 == 0 else bottom_head
        drawing.box(top, "Metal1", head.left + index * pitch, head.bottom,
                    head.right + (index + 1) * pitch, head.top)

    # guard ring
    outline = segment.bbox()
    string = pya.Box(outline.left, outline.bottom, outline.right + (segments - 1) * pitch, outline.top)
    ring = drawing.ptap_ring(top, string.enlarged(EXTBLOCK_TO_PSD + drawing.PSD_OVER_ACTIV), TIE_WIDTH)
    ring_bar = pya.Box(ring.left, ring.bottom, ring.right, ring.bottom + TIE_WIDTH)

    # ports
    last = bottom_head if segments % 2 == 0 else top_head
    ends = {
        "A": bottom_head,
        "B": last.moved(pya.Vector((segments - 1) * pitch, 0)),
        "VSS": ring_bar,
    }
    for name, pin in ends.items():
        drawing.box(top, "Metal1", pin.left, pin.bottom, pin.right, pin.top)
        drawing.label(top, "Metal1", name, pin.left, pin.bottom, pin.right, pin.top)

    return top
