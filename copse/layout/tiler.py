# ==============================================================================
# tiler.py   GDS of the central cells, run under klayout -zz -r
# ==============================================================================
# klayout -zz -r copse/layout/tiler.py -rd root=. -rd spec=specs/uwb_rx.toml -rd out=build/cells

import importlib
import os
import sys

import pya

root = os.path.abspath(globals().get("root", "."))
sys.path.insert(0, root)

from copse import spec as specs  # noqa: E402
from copse.layout import draw  # noqa: E402


def main():
    design = specs.load(globals()["spec"])
    folder = globals()["out"]
    wanted = globals().get("cells", "")
    names = [name for name in wanted.split(",") if name] or [cell.name for cell in design.cells]

    # draw every cell before writing any
    layouts = {}
    for name in names:
        cell = design.cell(name)
        layout = pya.Layout()
        layout.dbu = draw.DBU
        layout.technology_name = "sg13g2"
        generator = importlib.import_module(f"copse.layout.{cell.kind}")
        top = generator.draw(layout, cell)
        top.name = cell.name
        layouts[name] = (layout, top)

    os.makedirs(folder, exist_ok=True)
    for name, (layout, top) in layouts.items():
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"tiler: wrote {path}")


try:
    main()
except specs.SpecError as error:
    print(f"tiler: {error}", file=sys.stderr)
    sys.exit(1)
