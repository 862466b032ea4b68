# ==============================================================================
# test_labels.py   port labels on metal, own check and built cells
# ==============================================================================

import os
import shutil

import klayout.db as db
import pytest

from conftest import SPEC
from copse import cli, labels, netlist
from copse import spec as specs

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)


def _gds(tmp_path, texts, name="cell"):
    """A 1 x 1 um Metal1 square at the origin with the given (text, x, y) labels in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    for text, x, y in texts:
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(text, db.Trans(x, y)))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Own check
# ------------------------------------------------------------------------------

def test_label_inside_passes(tmp_path):
    assert labels.check(_gds(tmp_path, [("A", 500, 500)]), "cell", ["A"]) == []


def test_label_on_edge_passes(tmp_path):
    assert labels.check(_gds(tmp_path, [("A", 1000, 500)]), "cell", ["A"]) == []


def test_label_just_off_metal_fails(tmp_path):
    problems = labels.check(_gds(tmp_path, [("A", 1001, 500)]), "cell", ["A"])
    assert problems == ["cell: label A at (1001, 500) nm lies on no Metal1"]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_one_good_one_bad_in_both_orders(tmp_path, order):
    placed = {"A": (500, 500), "B": (2000, 500)}
    path = _gds(tmp_path, [(name, *placed[name]) for name in order])
    assert labels.check(path, "cell", ["A", "B"]) == ["cell: label B at (2000, 500) nm lies on no Metal1"]


def test_missing_label_fails(tmp_path):
    problems = labels.check(_gds(tmp_path, [("A", 500, 500)]), "cell", ["A", "B"])
    assert problems == ["cell: port B has no label in the top cell"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(labels.LabelError, match="no such file"):
        labels.check(tmp_path / "absent.gds", "cell", ["A"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(labels.LabelError, match="not a readable layout"):
        labels.check(path, "cell", ["A"])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(labels.LabelError, match="no cell named 'other'"):
        labels.check(_gds(tmp_path, [("A", 500, 500)]), "other", ["A"])


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")), "the kit is missing"
    folder = tmp_path_factory.mktemp("cells")
    assert cli.main(["build", "--spec", str(SPEC), "--out", str(folder)]) == 0
    return folder


@pytest.mark.parametrize("cell", specs.load(SPEC).cells, ids=lambda cell: cell.name)
def test_built_cell_labels_on_metal(built, cell):
    gds = built / f"{cell.name}.gds"
    assert labels.check(gds, cell.name, netlist.PORTS[cell.kind]) == []
