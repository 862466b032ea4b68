# ==============================================================================
# draw.py   layers, boxes, labels and kit PCells for the tiler
# ==============================================================================

import pya

DBU = 0.001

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
