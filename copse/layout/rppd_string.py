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


def draw(layout, plan):
    width = drawing.nm(plan["width"])
    segments = len(plan["segments"])
    top = layout.create_cell("rppd_string")

    # segments
    segment = drawing.pcell(layout, "rppd", w=drawing.microns(plan["width"]),
                            l=drawing.microns(plan["segments"][0]["length"]), b="0")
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
    ends = [
        (plan["segments"][0]["first"], bottom_head, "left"),
        (plan["segments"][-1]["second"], last.moved(pya.Vector((segments - 1) * pitch, 0)), "right"),
        (plan["bulk"], ring_bar, "bottom"),
    ]
    ports = []
    for net, pin, side in ends:
        drawing.box(top, "Metal1", pin.left, pin.bottom, pin.right, pin.top)
        ports.append(drawing.port(top, net, net, "Metal1", pin, side))
    return top, ports
