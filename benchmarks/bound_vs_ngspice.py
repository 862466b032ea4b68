# ==============================================================================
# bound_vs_ngspice.py   one eq. (24) evaluation against one ngspice noise run
# ==============================================================================
# python benchmarks/bound_vs_ngspice.py [REPEATS]; needs ngspice and PDK_ROOT.
# A timing, not a test: it prints, and gates nothing.

import math
import pathlib
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from copse import bound, ngspice, pulse as pulses  # noqa: E402

DECK = """* input device, .noise from 0.8 to 2.8 GHz
.lib "{library}" mos_tt
.temp 27
vd    d   0  0.6
vg    g   0  0.6 ac 1
x1    d   g  0   0  sg13_lv_nmos w=100u l=0.13u ng=20
hdrn  nd  0  vd  1
.control
noise v(nd) vg lin 201 0.8g 2.8g
.endc
.end
"""


def main(repeats):
    device = bound.Device(gm=24e-3, gd0=25e-3, cgs=33e-15, cin=200e-15, gamma=0.79, delta=0.98, c=0.45)
    doublet = pulses.Doublet(0.1592e-9)

    start = time.perf_counter()
    for _ in range(repeats):
        bound.noise_figure(doublet, device, 50.0)
    analysis = (time.perf_counter() - start) / repeats

    library, _ = ngspice.library("ihp-sg13g2", "cornerMOSlv")
    times = []
    with tempfile.TemporaryDirectory() as folder:
        for index in range(repeats):
            run = ngspice.prepare(pathlib.Path(folder) / str(index), "ihp-sg13g2")
            start = time.perf_counter()
            ngspice.run(run, "deck.spice", DECK.format(library=library))
            times.append(time.perf_counter() - start)
    simulation = sorted(times)[len(times) // 2]

    print(f"eq. (24), 20001 points, mean of {repeats}:        {1e3 * analysis:8.2f} ms")
    print(f"ngspice .noise, 201 points, median of {repeats}:  {1e3 * simulation:8.2f} ms")
    print(f"ratio, ngspice over eq. (24):              {simulation / analysis:8.1f}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 10)
