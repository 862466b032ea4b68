# ==============================================================================
# benchrun.py   runs a bench deck on a stand-in cell, for tests
# ==============================================================================

import pathlib
import re

from copse import ngspice

ROOT     = pathlib.Path(__file__).resolve().parent.parent
BENCHES  = ROOT / "benches"
KIT      = "ihp-sg13g2"
OFFCHIP  = ".include $ROOT/build/benches/offchip.spice"

# the same corner sections that signoff names for tt
SECTIONS = (("cornerMOSlv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"))


def run(folder, bench, cell, offchip, temperature=27.0, vdd=1.2, params=None):
    """Run benches/BENCH.sp in folder with cell as lna; returns the folder."""
    folder = ngspice.prepare(folder, KIT)
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    if OFFCHIP not in body:
        raise AssertionError(f"{bench}.sp does not include the off-chip values")
    (folder / "offchip.spice").write_text(offchip)
    body = body.replace(OFFCHIP, ".include offchip.spice")

    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        if not pattern.search(body):
            raise AssertionError(f"{bench}.sp has no .param {name}")
        body = pattern.sub(f".param {name} = {value}", body)

    header = [lines[0]]
    for library, section in SECTIONS:
        path, _ = ngspice.library(KIT, library)
        header.append(f".lib {path} {section}")
    header += [f".temp {temperature}", f".param vdd={vdd}", f".include {pathlib.Path(cell).resolve()}"]
    ngspice.run(folder, "bench.sp", "\n".join(header) + "\n" + body + "\n")
    return folder
