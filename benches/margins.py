#!/usr/bin/env python3
# ==============================================================================
# margins.py   saturation margin table of the margins bench
# ==============================================================================

import pathlib
import sys

# the project's own package, also in a copy that signoff plants a fault in
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from copse.measure import MeasureError, margins, post

HEADER = ("device", "VDS", "VDSAT", "DC", "deviation", "on peak", "verdict")



def main():
    folder = post.environment("SIGNOFF_DIR")
    corner = post.environment("SIGNOFF_CORNER")
    probes = pathlib.Path(__file__).resolve().parent.parent / "build" / "benches" / "probes.spice"
    found = margins.read(folder, margins.devices(probes))

    print(f"# saturation margins at {corner}, volts")
    print("# {:<6} {:>7} {:>7} {:>7} {:>9} {:>8}  {}".format(*HEADER))
    for item in found.devices.values():
        print(f"# {item.device:<6} {item.vds:7.3f} {item.vdsat:7.3f} {item.dc:7.3f} "
              f"{item.deviation:9.3f} {item.peak:8.3f}  {item.verdict}")
    print(f"# two-tone peak at {found.power:g} dBm per tone: "
          f"{1000 * found.swings['x']:.1f} mV at x, {1000 * found.swings['out']:.1f} mV at out")

    lowest = margins.least(found.devices.values())
    figures = {
        "margin_min_v":  lowest.peak,
        "margin_sink_v": found.devices[margins.SINK].peak,
        "peak_x_v":      found.swings["x"],
        "peak_out_v":    found.swings["out"],
        "unmet_count":   sum(not item.met for item in found.devices.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"post margins: {error}")
