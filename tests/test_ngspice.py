# ==============================================================================
# test_ngspice.py   run folders, failure scan and wrdata tables
# ==============================================================================

import os
import shutil

import pytest

from copse import limits, ngspice

COLUMNS = ["v-sweep", "drain_current"]


def _table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def test_table_reads_columns_by_name(tmp_path):
    path = _table(tmp_path, " v-sweep  drain_current  gm\n 0.5  1e-6  2e-5\n 0.6  2e-6  3e-5\n")
    table = ngspice.read_table(path, ["gm", "v-sweep"])
    assert list(table["gm"]) == [2e-5, 3e-5] and list(table["v-sweep"]) == [0.5, 0.6]


@pytest.mark.parametrize("text, message", [
    (" v-sweep  drain_current\n", "holds no rows"),
    (" v-sweep  gm\n 0.5 1e-6\n", "lacks drain_current"),
    (" v-sweep  drain_current\n 0.5 1e-6 7\n", "3 values under 2 names"),
    (" v-sweep  drain_current\n 0.5 garbled\n", "not a row of numbers"),
    (" v-sweep  drain_current\n 0.5 nan\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.read_table(_table(tmp_path, text), COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="wrote no table"):
        ngspice.read_table(tmp_path / "absent.txt", COLUMNS)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture
def kit():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")), "the kit is missing"
    return "ihp-sg13g2"


def test_run_reads_a_divider(tmp_path, kit):
    folder = ngspice.prepare(tmp_path / "run", kit)
    ngspice.run(folder, "deck.spice", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\n"
                "set wr_vecnames\nop\nwrdata out.txt v(b)\n.endc\n.end\n")
    assert ngspice.read_table(folder / "out.txt", ["v(b)"])["v(b)"][0] == pytest.approx(0.75)


def test_run_with_an_unknown_model_fails(tmp_path, kit):
    folder = ngspice.prepare(tmp_path / "run", kit)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(folder, "deck.spice", "* unknown model\nv1 a 0 1\nx1 a 0 nomodel\n"
                    ".control\nop\n.endc\n.end\n")


def test_prepare_empties_the_folder(tmp_path, kit):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "old.txt").write_text("stale")
    ngspice.prepare(folder, kit)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]


def test_library_lists_its_sections(kit):
    _, sections = ngspice.library(kit, "cornerMOSlv")
    assert {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"} <= set(sections)


# ------------------------------------------------------------------------------
# Corners of the specification table
# ------------------------------------------------------------------------------

def test_locked_corners_load(root):
    table = limits.load(root / "signoff" / "lna.limits.toml")
    assert [corner.name for corner in table.corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert table.corner("ss_hot").vdd == 1.08 and table.corner("ss_hot").kelvin == pytest.approx(358.15)


@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "lacks temp"),
    ('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.2"\ntemp = 27\n', "not a number"),
    ('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
     '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\n', "named twice"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n', "no kit is named"),
])
def test_garbled_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(limits.LimitsError, match=message):
        limits.load(path)


def test_rows_of_the_locked_table(root):
    table = limits.load(root / "signoff" / "lna.limits.toml")
    assert table.row("s11") == (None, -10.0)
    assert table.row("ip3_slope") == (2.8, 3.2)
    with pytest.raises(limits.LimitsError, match="no row named 'nf'"):
        table.row("nf")
