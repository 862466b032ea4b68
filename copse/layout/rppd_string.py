# ==============================================================================
# rppd_string.py   straight rppd segments in series, dummies and ptap ring
# ==============================================================================

import numbers

import pya

from copse.layout import draw as drawing

# ------------------------------------------------------------------------------
# Rules (nm)
# ------------------------------------------------------------------------------
# The PCell's SalBlock overhangs the poly by Sal.c, and neighbouring segments
# are kept Sal.b apart at the SalBlock. Their pSD (pSD.b) and EXTBlock (EXT.b)
# then clear each other too, with nothing merged between devices.
#
# The PCell draws its own EXTBlock (111/0) and signoff reads this GDS. A route
# through a .mag would lose it, because Magic writes rppd without EXTBlock.

SALBLOCK_OVERHANG = 200
SALBLOCK_SPACE    = 420
EXTBLOCK_TO_PSD   = 310
TIE_WIDTH         = 360
VIA               = 190      # V1.a
VIA_SPACE         = 220      # V1.b
VIA_ENCLOSURE     = 50       # V1.c1 and M2.c1

# rppd_minW, rppd_minL, rppd_maxW and rppd_maxL of the kit
LEAST  = 500
MOST   = 1_000_000


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def _size(name, what, value):
    """A size in metres as nm on the grid, within the kit's range."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: the {what} {value!r} is not a number")
    size = value * 1e9
    if abs(size - round(size)) > 1e-3 or round(size) % drawing.GRID:
        raise ValueError(f"{name}: the {what} {value:g} m is off the {drawing.GRID} nm grid")
    size = int(round(size))
    if not LEAST <= size <= MOST:
        raise ValueError(f"{name}: the {what} {size / 1000:.10g} um is outside the rppd's "
                         f"{LEAST / 1000:g} um to {MOST / 1000:g} um")
    return size


def _net(name, value):
    if not isinstance(value, str) or not value:
        raise ValueError(f"{name}: {value!r} is not a net name")
    return value


def read_plan(plan):
    """Width, segment length, chain of nets and bulk of a plan; refuses what the drawing cannot hold."""
    name = plan.get("name", "rppd string")
    try:
        width = _size(name, "width", plan["width"])
        bulk = _net(name, plan["bulk"])
        segments = plan["segments"]
        if not isinstance(segments, list):
            raise ValueError(f"{name}: the segments are not a list")
        lengths = [segment["length"] for segment in segments]
        pairs = [(segment["first"], segment["second"]) for segment in segments]
    except KeyError as error:
        raise ValueError(f"{name}: the rppd plan has no {error.args[0]!r}") from None
    except TypeError:
        raise ValueError(f"{name}: a segment of the rppd plan is not a mapping") from None
    if not segments:
        raise ValueError(f"{name}: the string has no segment")

    # equal segments
    lengths = [_size(name, "segment length", length) for length in lengths]
    if len(set(lengths)) != 1:
        shown = ", ".join(f"{length / 1000:.10g}" for length in lengths)
        raise ValueError(f"{name}: the segments are drawn side by side and must be equal, not {shown} um")

    # one chain
    chain = [_net(name, pairs[0][0])]
    for index, (first, second) in enumerate(pairs):
        if _net(name, first) != chain[-1]:
            raise ValueError(f"{name}: segment {index + 1} starts on {first}, not on {chain[-1]}, "
                             f"so the string is not one chain")
        chain.append(_net(name, second))
    if len(set(chain)) != len(chain):
        raise ValueError(f"{name}: the string {' '.join(chain)} visits a net twice")
    if bulk in chain[1:-1]:
        raise ValueError(f"{name}: an inner node of the string is on the bulk net {bulk}")
    return width, lengths[0], chain, bulk


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _heads(segment):
    """The PCell's two Metal1 terminal boxes, bottom one first."""
    metal = drawing.layer(segment.layout(), "Metal1")
    boxes = [shape.box for shape in segment.shapes(metal).each() if shape.is_box()]
    if len(boxes) != 2:
        raise RuntimeError(f"rppd PCell drew {len(boxes)} Metal1 boxes, expected 2")
    return sorted(boxes, key=lambda box: box.bottom)


def _vias(cell, head):
    """A row of Via1 cuts centred on a head."""
    count = (head.width() - 2 * VIA_ENCLOSURE + VIA_SPACE) // (VIA + VIA_SPACE)
    if count < 1 or head.height() < VIA + 2 * VIA_ENCLOSURE:
        raise RuntimeError(f"no Via1 fits on the rppd head {head}")
    left = head.left + drawing.snap((head.width() - count * VIA - (count - 1) * VIA_SPACE) // 2)
    bottom = head.bottom + drawing.snap((head.height() - VIA) // 2)
    for index in range(count):
        x = left + index * (VIA + VIA_SPACE)
        drawing.box(cell, "Via1", x, bottom, x + VIA, bottom + VIA)


def draw(layout, plan):
    width, length, chain, bulk = read_plan(plan)
    count = len(chain) - 1
    top = layout.create_cell("rppd_string")

    # segments and a dummy each side
    segment = drawing.pcell(layout, "rppd", w=drawing.microns(width * 1e-9),
                            l=drawing.microns(length * 1e-9), b="0")
    pitch = width + 2 * SALBLOCK_OVERHANG + SALBLOCK_SPACE
    for index in range(-1, count + 1):
        drawing.place(top, segment, index * pitch, 0)
    bottom_head, top_head = _heads(segment)

    def head(index, upper):
        return (top_head if upper else bottom_head).moved(pya.Vector(index * pitch, 0))

    # guard ring
    outline = segment.bbox()
    string = pya.Box(outline.left - pitch, outline.bottom, outline.right + count * pitch, outline.top)
    inner = string.enlarged(EXTBLOCK_TO_PSD + drawing.PSD_OVER_ACTIV)
    ring = drawing.ptap_ring(top, inner, TIE_WIDTH)

    # series joints
    # Joints alternate top and bottom, so the last end is at the top for an odd count.
    for index in range(count - 1):
        upper = index % 2 == 0
        left, right = head(index, upper), head(index + 1, upper)
        drawing.box(top, "Metal1", left.left, left.bottom, right.right, left.top)

    # dummy heads to the side bars
    for upper in (False, True):
        left, right = head(-1, upper), head(count, upper)
        drawing.box(top, "Metal1", inner.left, left.bottom, left.right, left.top)
        drawing.box(top, "Metal1", right.left, right.bottom, inner.right, right.top)

    # ends
    # An end on the bulk is tied to the ring on Metal1. Any other end leaves
    # over the ring on Metal2, with its pin where the strap crosses the ring.
    ports = []
    last = count % 2 == 1
    ends = [(chain[0], False, head(0, False)), (chain[-1], last, head(count - 1, last))]
    for net, upper, end in ends:
        if net == bulk:
            if upper:
                drawing.box(top, "Metal1", end.left, end.bottom, end.right, inner.top)
            else:
                drawing.box(top, "Metal1", end.left, inner.bottom, end.right, end.top)
            continue
        _vias(top, end)
        if upper:
            drawing.box(top, "Metal2", end.left, end.bottom, end.right, ring.top)
            pin = pya.Box(end.left, inner.top, end.right, ring.top)
        else:
            drawing.box(top, "Metal2", end.left, ring.bottom, end.right, end.top)
            pin = pya.Box(end.left, ring.bottom, end.right, inner.bottom)
        ports.append(drawing.port(top, net, net, "Metal2", pin, "top" if upper else "bottom"))

    # ring port on the left bar
    bar = pya.Box(ring.left, inner.bottom, inner.left, inner.top)
    ports.append(drawing.port(top, bulk, bulk, "Metal1", bar, "left"))
    return top, ports
