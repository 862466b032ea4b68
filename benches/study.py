#!/usr/bin/env python3
# ==============================================================================
# study.py   figures of the topology study's schematic benches
# ==============================================================================

import pathlib
import sys

# the project's own package, also in a copy that signoff plants a fault in
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from copse.measure import MeasureError, post



def main(bench):
    folder = post.environment("SIGNOFF_DIR")
    if bench == "split":
        figures, lines = post.split(folder)
    elif bench == "startup":
        figures, lines = post.startup(folder, pathlib.Path(folder) / "run.log")
    elif bench == "contributions":
        figures, lines = post.contributions(folder, float(post.environment("SIGNOFF_TEMP")))
    else:
        raise MeasureError(f"no study script for bench {bench!r}")

    post.report(figures, lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: study.py split|contributions|startup")
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"study {sys.argv[1]}: {error}")
