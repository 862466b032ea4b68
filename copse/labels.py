# ==============================================================================
# labels.py   port labels of a laid-out cell lie on metal
# ==============================================================================

import pathlib

import klayout.db as db

TEXT_DATATYPE = 25
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}


class LabelError(Exception):
    pass


def _read(gds, cell_name):
    path = pathlib.Path(gds)
    if not path.is_file():
        raise LabelError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LabelError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LabelError(f"{gds}: no cell named {cell_name!r}")
    return layout, cell


def _metal(layout, cell, number):
    index = layout.find_layer(number, 0)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return list(region.merged().each())


def check(gds, cell_name, ports):
    """Return one line for each port whose label is missing or lies off its metal."""
    layout, cell = _read(gds, cell_name)
    found = {port: [] for port in ports}

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE or info.layer not in METALS:
            continue
        polygons = None
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text_string not in found:
                continue
            if polygons is None:
                polygons = _metal(layout, cell, info.layer)
            point = db.Point(shape.text_pos.x, shape.text_pos.y)
            on_metal = any(polygon.inside(point) for polygon in polygons)
            found[shape.text_string].append((METALS[info.layer], point, on_metal))

    problems = []
    for port, labels in found.items():
        if not labels:
            problems.append(f"{cell_name}: port {port} has no label in the top cell")
        elif not any(on_metal for _, _, on_metal in labels):
            metal, point, _ = labels[0]
            problems.append(f"{cell_name}: label {port} at ({point.x}, {point.y}) nm lies on no {metal}")
    return problems
