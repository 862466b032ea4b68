# ==============================================================================
# cli.py   the copse command
# ==============================================================================

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

from copse import bound, extract, fit, netlist, size, spec as specs

ROOT = pathlib.Path(__file__).resolve().parent.parent
KLAYOUT_PATH = "{pdk_root}/ihp-sg13g2/libs.tech/klayout"


def _pdk_root():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SystemExit(f"copse: the kit ihp-sg13g2 is not under PDK_ROOT ({pdk_root})")
    return pdk_root


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

def build(arguments):
    try:
        design = specs.load(arguments.spec)
        planned = [plan.name for plan in netlist.device_cells(design, arguments.block)]
        planned = [cell.name for cell in design.cells if cell.kind in specs.CELL_KINDS] + planned
        for name in arguments.cells:
            if name not in planned:
                design.cell(name)
    except specs.SpecError as error:
        print(f"copse build: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(arguments.out)

    # netlists, the manifest of the cells and the benches' off-chip values
    written = netlist.write(design, folder, arguments.benches, arguments.block)
    for path in written:
        print(f"copse build: wrote {path}")

    # layouts of the central cells and of every device cell of the block
    drawn = [name for name in arguments.cells if name in planned] if arguments.cells else planned
    if arguments.no_layout or not drawn:
        return 0
    klayout = shutil.which("klayout")
    if klayout is None:
        print("copse build: klayout is not on PATH", file=sys.stderr)
        return 1
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH.format(pdk_root=_pdk_root()))
    command = [klayout, "-zz", "-r", str(ROOT / "copse" / "layout" / "tiler.py"),
               "-rd", f"root={ROOT}", "-rd", f"manifest={folder / netlist.MANIFEST}",
               "-rd", f"out={folder}", "-rd", f"cells={','.join(drawn)}"]
    # The kit's PCell library writes its preprocessed modules under fixed names
    # in the temp folder, so two tilers at once (signoff builds its faults in
    # parallel) overwrite each other's; each run gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix="copse-tiler-") as scratch:
        environment["TMPDIR"] = scratch
        result = subprocess.run(command, env=environment)
    if result.returncode != 0:
        print("copse build: the tiler failed", file=sys.stderr)
        return 1
    missing = [name for name in drawn if not (folder / f"{name}.gds").is_file()]
    if missing:
        print(f"copse build: the tiler wrote no GDS for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------------------
# verify
# ------------------------------------------------------------------------------

def verify(arguments):
    signoff = shutil.which("signoff")
    if signoff is None:
        print("copse verify: signoff is not on PATH", file=sys.stderr)
        return 1
    return subprocess.run([signoff, "run", arguments.config], cwd=ROOT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="copse", description="MFB-weighted sizing of a UWB LNA")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="write the netlists and layouts of the cells")
    command.add_argument("--spec", default="specs/uwb_rx.toml")
    command.add_argument("--out", default="build/cells")
    command.add_argument("--benches", default="build/benches", help="folder of the benches' off-chip values")
    command.add_argument("--no-layout", action="store_true", help="write the netlists only")
    command.add_argument("--block", help="candidate written as lna (default: the spec's block.lna)")
    command.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    command.set_defaults(run=build)

    command = commands.add_parser("verify", help="run signoff on what was built")
    command.add_argument("--config", default="signoff/lna.toml")
    command.set_defaults(run=verify)

    command = commands.add_parser("extract", help="device tables per corner and the gate noise decision")
    extract.add_arguments(command)
    command.set_defaults(run=extract.main)

    command = commands.add_parser("bound", help="the optimum-network noise figure of eq. (24)")
    bound.add_arguments(command)
    command.set_defaults(run=bound.main)

    command = commands.add_parser("fit", help="the series-L shunt-C network and its gap to the bound")
    fit.add_arguments(command)
    command.set_defaults(run=fit.main)

    command = commands.add_parser("size", help="search a candidate of the block with ngspice in the loop")
    size.add_arguments(command)
    command.set_defaults(run=size.main)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (specs.SpecError, extract.ExtractError, bound.BoundError, fit.FitError, size.SizeError) as error:
        print(f"copse {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
