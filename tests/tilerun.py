# ==============================================================================
# tilerun.py   runs the tiler on plans written here, for tests
# ==============================================================================

import json
import os
import shutil
import subprocess

from conftest import ROOT
from copse import cells as plans

KLAYOUT_PATH = "{pdk_root}/ihp-sg13g2/libs.tech/klayout"


def run(folder, *cells):
    """Draw plans (or plan dicts) in folder; returns the tiler's exit status and its output."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    data = [cell if isinstance(cell, dict) else plans.to_dict(cell) for cell in cells]
    manifest = folder / "cells.json"
    manifest.write_text(json.dumps({"written_by": "tests", "cells": data}))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH.format(pdk_root=pdk_root), TMPDIR=str(scratch))
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "copse" / "layout" / "tiler.py"),
                             "-rd", f"root={ROOT}", "-rd", f"manifest={manifest}", "-rd", f"out={folder}"],
                            env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def ports(folder, name):
    return json.loads((folder / f"{name}.ports.json").read_text())
