# ==============================================================================
# bench.py   a bench deck run by copse at one condition
# ==============================================================================

import pathlib
import re

from copse import ngspice

ROOT    = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OFFCHIP = ".include $ROOT/build/benches/offchip.spice"
WRITTEN = re.compile(r"\.include \$ROOT/build/benches/(\w+\.spice)")


class BenchError(Exception):
    pass


def sections(condition):
    """Corner libraries and sections of a condition, as signoff names them."""
    return (("cornerMOSlv", f"mos_{condition.process}"),
            ("cornerRES", f"res_{condition.res}"),
            ("cornerCAP", f"cap_{condition.cap}"))


def deck(kit, bench, cell, condition, params=None, options=()):
    """The text of benches/BENCH.sp with the condition's header, the cell, the params
    and any simulator options."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    if OFFCHIP not in body:
        raise BenchError(f"{bench}.sp does not include the off-chip values")
    body = WRITTEN.sub(r".include \1", body)

    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        if not pattern.search(body):
            raise BenchError(f"{bench}.sp has no .param {name}")
        body = pattern.sub(f".param {name} = {value}", body)

    header = [lines[0]]
    for library, section in sections(condition):
        path, known = ngspice.library(kit, library)
        if section not in known:
            raise BenchError(f"the kit {kit} has no section {section} in {library}")
        header.append(f".lib {path} {section}")
    header += [f".option {option}" for option in options]
    header += [f".temp {condition.temp:g}", f".param vdd={condition.vdd:g}",
               f".include {pathlib.Path(cell).resolve()}"]
    return "\n".join(header) + "\n" + body + "\n"


def run(folder, kit, bench, cell, files, condition, params=None, memory=None, options=()):
    """Run a bench in its own folder beside the files it includes from build/benches
    (a name to its text); returns the folder and ngspice's output."""
    text = deck(kit, bench, cell, condition, params, options)
    missing = sorted(set(WRITTEN.findall((BENCHES / f"{bench}.sp").read_text())) - set(files))
    if missing:
        raise BenchError(f"{bench}.sp includes {', '.join(missing)}, which the run was not given")
    folder = ngspice.prepare(folder, kit)
    for name, contents in files.items():
        (folder / name).write_text(contents)
    return folder, ngspice.run(folder, "bench.sp", text, memory)
