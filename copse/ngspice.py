# ==============================================================================
# ngspice.py   batch ngspice runs in their own folders
# ==============================================================================

import os
import pathlib
import resource
import shutil
import subprocess

import numpy as np

MODELS    = "libs.tech/ngspice/models"
OSDI      = "libs.tech/ngspice/osdi"
LIBRARIES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# ngspice exits 0 after most failures, so its output is read for these
FAILURES = ("error", "aborted", "fatal", "too many iterations", "singular matrix",
            "no such vector", "no such device", "not found", "could not find")


class NgspiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    return pathlib.Path(root)


def kit_folder(kit):
    folder = pdk_root() / kit
    if not folder.is_dir():
        raise NgspiceError(f"the kit {kit} is not under PDK_ROOT ({pdk_root()})")
    return folder


def library(kit, name):
    """Path of a corner library such as cornerMOSlv, with the sections it holds."""
    path = kit_folder(kit) / MODELS / f"{name}.lib"
    if not path.is_file():
        raise NgspiceError(f"the kit {kit} has no corner library {name} ({path})")
    sections = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            sections.append(words[1].lower())
    return path, sections


def prepare(folder, kit):
    """Empty the run folder and write its .spiceinit."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    osdi = kit_folder(kit) / OSDI
    lines = ["set num_threads=1"]
    for name in LIBRARIES:
        path = osdi / name
        if not path.is_file():
            raise NgspiceError(f"the kit {kit} has no compiled model {path}")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, deck, text, memory=None):
    """Run one deck in batch mode in its folder; raise on any sign of failure.

    memory caps the run's address space in bytes, so that a transient whose step
    collapses fails once it has stored that much instead of running on."""
    folder = pathlib.Path(folder)
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")
    (folder / deck).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    def cap():
        resource.setrlimit(resource.RLIMIT_AS, (memory, memory))

    result = subprocess.run([executable, "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, preexec_fn=cap if memory else None)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"{folder / deck}: ngspice exited with {result.returncode}{_first_failure(output)}")
    failure = _first_failure(output)
    if failure:
        raise NgspiceError(f"{folder / deck}: ngspice reported a failure{failure}")
    return output


def _first_failure(output):
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES):
            return f" ({line.strip()})"
    return ""


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict from each expected column name to its array; a missing file,
    a missing column or a line that is not all numbers raises.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: ngspice wrote no table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NgspiceError(f"{path}: the table holds no rows")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise NgspiceError(f"{path}: the table lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise NgspiceError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NgspiceError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path}: the table holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in columns}
