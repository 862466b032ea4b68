# ==============================================================================
# draw.py   layers, boxes, labels and kit PCells for the tiler
# ==============================================================================

from dataclasses import dataclass

import pya

DBU  = 0.001
GRID = 5             # nm, the kit's drawing grid

SIDES = ("left", "right", "bottom", "top")


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Port:
    """Where a net leaves a cell: the cell's port name, the block's net on it, the
    metal, the box in database units and the side of the cell it faces."""
    name: str
    net: str
    layer: str
    box: pya.Box
    side: str

    def __post_init__(self):
        if self.side not in SIDES:
            raise ValueError(f"port {self.name}: side {self.side!r} is not one of {', '.join(SIDES)}")
        if self.layer not in LAYERS:
            raise ValueError(f"port {self.name}: {self.layer!r} is not a layer")

    def to_dict(self):
        return {"name": self.name, "net": self.net, "layer": self.layer,
                "box": [self.box.left, self.box.bottom, self.box.right, self.box.top], "side": self.side}


def port(cell, name, net, metal, box, side):
    """Draw a port's pin and text on its metal and return it as an object."""
    label(cell, metal, name, box.left, box.bottom, box.right, box.top)
    return Port(name, net, metal, box, side)

# ------------------------------------------------------------------------------
# SG13G2 layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "nSD":          (7, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "pSD":          (14, 0),
    "NWell":        (31, 0),
    "Via1":         (19, 0),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Metal3.pin":   (30, 2),
    "Metal3.text":  (30, 25),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Metal4.pin":   (50, 2),
    "Metal4.text":  (50, 25),
    "Via4":         (66, 0),
    "Metal5":       (67, 0),
    "Metal5.pin":   (67, 2),
    "Metal5.text":  (67, 25),
    "MIM":          (36, 0),
    "Vmim":         (129, 0),
    "TopVia1":      (125, 0),
    "TopMetal1":    (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal1.text": (126, 25),
    "Substrate":    (40, 0),
    "EXTBlock":     (111, 0),
}


def nm(value):
    """Metres to database units (1 nm)."""
    return int(round(value * 1e9))


def snap(value):
    """Round a length in database units down to the drawing grid."""
    return value // GRID * GRID


def microns(value):
    """Metres as a PCell parameter string, '0.5u' for 5e-7."""
    return f"{nm(value) / 1000:.10g}u"


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """Draw a rectangle given in database units."""
    cell.shapes(layer(cell.layout(), name)).insert(pya.Box(left, bottom, right, top))


def label(cell, metal, text, left, bottom, right, top):
    """Mark a port: a pin shape on the metal and its text at the centre."""
    cell.shapes(layer(cell.layout(), f"{metal}.pin")).insert(pya.Box(left, bottom, right, top))
    centre = pya.Trans((left + right) // 2, (bottom + top) // 2)
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(pya.Text(text, centre))


def pcell(layout, name, **parameters):
    """A variant of a kit PCell from SG13_dev; values go in as strings such as '2u'."""
    strings = {key: str(value) for key, value in parameters.items()}
    cell = layout.create_cell(name, "SG13_dev", strings)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name!r}")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, mirror, x, y)))


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

CONTACT        = 160     # Cnt.a
CONTACT_SPACE  = 180     # Cnt.b
PSD_OVER_ACTIV = 30      # pSD.c1


def _contact_row(cell, start, stop, across, horizontal):
    """Contacts centred on a run from start to stop, at across on the other axis."""
    pitch = CONTACT + CONTACT_SPACE
    count = (stop - start - CONTACT) // pitch + 1
    if count < 1:
        return
    offset = start + snap((stop - start - (count - 1) * pitch - CONTACT) // 2)
    for index in range(count):
        low = offset + index * pitch
        if horizontal:
            box(cell, "Cont", low, across, low + CONTACT, across + CONTACT)
        else:
            box(cell, "Cont", across, low, across + CONTACT, low + CONTACT)


def _tap_bars(cell, inner, width):
    """Activ, Metal1 and contacts of a tap ring whose inner edge is the box inner."""
    left, bottom = inner.left - width, inner.bottom - width
    right, top = inner.right + width, inner.top + width

    # activ and metal
    bars = [
        (left, bottom, right, inner.bottom),
        (left, inner.top, right, top),
        (left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, right, inner.top),
    ]
    for bar in bars:
        box(cell, "Activ", *bar)
        box(cell, "Metal1", *bar)

    # contacts
    # The side rows stop a contact space short of the top and bottom rows.
    inset = (width - CONTACT) // 2
    _contact_row(cell, left + inset, right - inset, bottom + inset, True)
    _contact_row(cell, left + inset, right - inset, top - inset - CONTACT, True)
    side_start = bottom + inset + CONTACT + CONTACT_SPACE
    side_stop = top - inset - CONTACT - CONTACT_SPACE
    _contact_row(cell, side_start, side_stop, left + inset, False)
    _contact_row(cell, side_start, side_stop, right - inset - CONTACT, False)
    return pya.Box(left, bottom, right, top)


def ptap_ring(cell, inner, width, implant=PSD_OVER_ACTIV):
    """A ptap ring of Activ and Metal1 whose inner edge is the box inner; returns its outer box."""
    outer = _tap_bars(cell, inner, width)

    # implant
    region = pya.Region(outer.enlarged(implant, implant))
    region -= pya.Region(pya.Box(inner.left + implant, inner.bottom + implant,
                                 inner.right - implant, inner.top - implant))
    cell.shapes(layer(cell.layout(), "pSD")).insert(region)
    return outer


def ntap_ring(cell, inner, width, well):
    """An ntap ring in an NWell that covers it and all it encloses, by well; returns its outer box."""
    outer = _tap_bars(cell, inner, width)
    cell.shapes(layer(cell.layout(), "NWell")).insert(outer.enlarged(well, well))
    return outer
