# ==============================================================================
# benchrun.py   runs a bench deck on a stand-in cell, for tests
# ==============================================================================

from copse import bench
from copse.limits import Corner

KIT = "ihp-sg13g2"


def run(folder, name, cell, offchip, temperature=27.0, vdd=1.2, params=None, options=()):
    """Run benches/NAME.sp in folder with cell as lna at the typical corner; returns the folder."""
    condition = Corner("tt", "tt", vdd, temperature)
    try:
        folder, _ = bench.run(folder, KIT, name, cell, {"offchip.spice": offchip}, condition, params,
                              options=options)
    except bench.BenchError as error:
        raise AssertionError(str(error)) from None
    return folder
