# ==============================================================================
# tiler.py   GDS and ports of every planned cell, under klayout -zz -r
# ==============================================================================
# klayout -zz -r copse/layout/tiler.py -rd root=. -rd manifest=build/cells/cells.json -rd out=build/cells

import importlib
import json
import os
import sys

import pya

root = os.path.abspath(globals().get("root", "."))
sys.path.insert(0, root)

from copse.layout import draw  # noqa: E402

GENERATORS = {"mos_array": "mos_array", "rppd_string": "rppd_string", "cmim_array": "cmim_array"}


class TilerError(Exception):
    pass


def main():
    path = globals()["manifest"]
    try:
        with open(path, encoding="utf-8") as handle:
            plans = {plan["name"]: plan for plan in json.load(handle)["cells"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TilerError(f"{path}: not a manifest of cells ({error})") from None
    folder = globals()["out"]
    wanted = [name for name in globals().get("cells", "").split(",") if name] or list(plans)
    missing = [name for name in wanted if name not in plans]
    if missing:
        raise TilerError(f"{path}: no plan for {', '.join(missing)}")

    # draw every cell before writing any
    drawn = {}
    for name in wanted:
        plan = plans[name]
        if plan.get("kind") not in GENERATORS:
            raise TilerError(f"{name}: no generator draws a {plan.get('kind')!r}")
        layout = pya.Layout()
        layout.dbu = draw.DBU
        layout.technology_name = "sg13g2"
        generator = importlib.import_module(f"copse.layout.{GENERATORS[plan['kind']]}")
        top, ports = generator.draw(layout, plan)
        top.name = name
        names = sorted(port.name for port in ports)
        if names != sorted(plan["ports"]):
            raise TilerError(f"{name}: the drawn ports {', '.join(names)} are not the plan's {', '.join(plan['ports'])}")
        drawn[name] = (layout, ports)

    os.makedirs(folder, exist_ok=True)
    for name, (layout, ports) in drawn.items():
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        with open(os.path.join(folder, f"{name}.ports.json"), "w", encoding="utf-8") as handle:
            json.dump([port.to_dict() for port in ports], handle, indent=1)
            handle.write("\n")
        print(f"tiler: wrote {path}")


try:
    main()
except (TilerError, ValueError, RuntimeError) as error:
    print(f"tiler: {error}", file=sys.stderr)
    sys.exit(1)
