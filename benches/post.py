#!/usr/bin/env python3
# ==============================================================================
# post.py   figures that ngspice cannot print, for signoff
# ==============================================================================

import pathlib
import sys

# the project's own package, also in a copy that signoff plants a fault in
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from copse import spec as specs
from copse.measure import MeasureError, post

SPEC = "specs/uwb_rx.toml"



def main(bench):
    design = specs.load(SPEC)
    start, stop = design.sections["band"]["start"], design.sections["band"]["stop"]
    sigma = design.sections["pulse"]["sigma"]
    folder = post.environment("SIGNOFF_DIR")

    lines = []
    if bench == "sp":
        figures = post.sp(folder, start, stop)
    elif bench == "lowband":
        figures = post.lowband(folder)
    elif bench == "noise":
        figures = post.noise_figures(folder, start, stop, sigma, float(post.environment("SIGNOFF_TEMP")))
    elif bench == "ip3":
        figures, lines = post.ip3(folder)
    elif bench == "p1db":
        figures, lines = post.p1db(folder)
    elif bench == "split":
        figures, lines = post.split(folder)
    elif bench == "startup":
        figures, lines = post.startup(folder, pathlib.Path(folder) / "run.log")
    elif bench == "contributions":
        figures, lines = post.contributions(folder, float(post.environment("SIGNOFF_TEMP")))
    else:
        raise MeasureError(f"no post script for bench {bench!r}")

    post.report(figures, lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: post.py sp|lowband|noise|ip3|p1db|split|startup|contributions")
    try:
        main(sys.argv[1])
    except (MeasureError, specs.SpecError) as error:
        sys.exit(f"post {sys.argv[1]}: {error}")
