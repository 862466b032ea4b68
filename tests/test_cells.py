# ==============================================================================
# test_cells.py   device cells planned from the block's netlist
# ==============================================================================

import tomllib

import pytest

from conftest import ROOT, SPEC
from copse import cells, netlist
from copse import spec as specs

DESIGN = specs.load(SPEC)

# a block of two mirrors, a signal array, a string and a split capacitor
BLOCK = """\
.subckt lna RFIN OUT IREF VDD VSS
XM1    d1 RFIN VSS VSS sg13_lv_nmos w=10u l=130n ng=4
XMNA   a IREF VSS VSS sg13_lv_nmos w=5u l=165n ng=2
XMNB   b IREF VSS VSS sg13_lv_nmos w=2.5u l=165n ng=1
XMNC   c IREF VSS VSS sg13_lv_nmos w=1u l=165n ng=1
XRC_1  a rc_1 VSS rppd w=1u l=10u b=0
XRC_2  rc_1 b VSS rppd w=1u l=10u b=0
XCF_1  RFIN xf cap_cmim w=20u l=20u
XCF_2  RFIN xf cap_cmim w=20u l=20u
.ends lna
"""


def _names(text):
    return [plan.name for plan in cells.block_cells(text)]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fingers, rows", [
    (1, [1]), (40, [40]), (41, [21, 20]), (77, [39, 38]), (80, [40, 40]), (81, [27, 27, 27]),
])
def test_rows_fold_at_forty_fingers(fingers, rows):
    assert cells.row_counts(fingers) == rows


def test_no_finger_is_refused():
    with pytest.raises(cells.CellError, match="at least one finger"):
        cells.row_counts(0)


def test_dummies_follow_the_row_ends():
    odd = cells.block_cells(BLOCK.replace("ng=4", "ng=3").replace("w=10u", "w=7.5u"))[0]
    assert [dummy[:4] for dummy in cells.dummies(odd)] == [("VSS", "VSS", "VSS", "VSS"), ("d1", "VSS", "d1", "VSS")]
    even = cells.block_cells(BLOCK)[0]
    assert [dummy[:4] for dummy in cells.dummies(even)] == [("VSS",) * 4, ("VSS",) * 4]


def test_a_wide_array_folds_and_keeps_its_fingers():
    plan = cells.block_cells(BLOCK.replace("w=10u l=130n ng=4", "w=102.5u l=130n ng=41"))[0]
    assert [[segment.fingers for segment in row] for row in plan.rows] == [[21], [20]]
    assert len(cells.dummies(plan)) == 4


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

def test_cells_of_a_small_block():
    assert _names(BLOCK) == ["lna_xm1", "lna_xmna_xmnb", "lna_xmnc", "lna_xrc", "lna_xcf"]


def test_a_mirror_groups_in_either_order():
    first, second = BLOCK.splitlines()[2:4]
    swapped = BLOCK.replace(first + "\n" + second, second + "\n" + first)
    assert _names(swapped)[:2] == ["lna_xm1", "lna_xmnb_xmna"]
    plan = cells.block_cells(swapped)[1]
    assert [device.name for device in plan.devices] == ["xmnb", "xmna"]
    assert [[(segment.device, segment.fingers) for segment in row] for row in plan.rows] == [[(0, 1), (1, 2)]]
    assert cells.ports(plan) == ["b", "IREF", "VSS", "a"]


def test_a_signal_array_is_never_grouped():
    text = BLOCK.replace("XMNA   a IREF VSS VSS sg13_lv_nmos w=5u l=165n ng=2",
                         "XM4    a RFIN VSS VSS sg13_lv_nmos w=5u l=130n ng=2")
    assert _names(text)[:2] == ["lna_xm1", "lna_xm4"]


def test_a_string_and_a_capacitor():
    plans = {plan.name: plan for plan in cells.block_cells(BLOCK)}
    string = plans["lna_xrc"]
    assert [(segment.first, segment.second) for segment in string.segments] == [("a", "rc_1"), ("rc_1", "b")]
    assert cells.ports(string) == ["a", "b", "VSS"]
    capacitor = plans["lna_xcf"]
    assert capacitor.units == ["xcf_1", "xcf_2"] and (capacitor.rows, capacitor.columns) == (1, 2)
    assert cells.ports(capacitor) == ["RFIN", "xf"]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edit, message", [
    (("XM1    d1", "RM1    d1"), "not a kit device instance"),
    (("w=10u l=130n ng=4", "w=10q l=130n ng=4"), "is not a number"),
    (("XRC_2  rc_1 b", "XRC_2  rc_9 b"), "not one chain"),
    (("XCF_2  RFIN xf cap_cmim w=20u", "XCF_2  RFIN xf cap_cmim w=21u"), "differ in size or nodes"),
    (("XMNC   c IREF VSS VSS sg13_lv_nmos", "XMNC   c IREF VSS VSS sg13_hv_nmos"), "no cell draws"),
    (("XMNC   c IREF VSS VSS", "XMNC   c IREF VSS"), "needs 4 nodes, not 3"),
    (("XCF_1  RFIN xf cap_cmim w=20u l=20u", "XCF_1  RFIN xf cap_cmim w=20u"), "xcf_1: no l"),
])
def test_garbled_block_fails(edit, message):
    assert edit[0] in BLOCK
    with pytest.raises(cells.CellError, match=message):
        cells.block_cells(BLOCK.replace(edit[0], edit[1]))


def test_a_transistor_without_a_finger_count_is_one_finger():
    plan = cells.block_cells(BLOCK.replace("w=1u l=165n ng=1", "w=1u l=165n"))[2]
    assert plan.name == "lna_xmnc" and plan.devices[0].fingers == 1


def test_an_empty_block_fails():
    with pytest.raises(cells.CellError, match="holds no device"):
        cells.block_cells(".subckt lna A B\n.ends lna\n")


# ------------------------------------------------------------------------------
# The chosen block
# ------------------------------------------------------------------------------

def test_every_device_of_the_block_is_in_one_cell():
    text = netlist.render(DESIGN, DESIGN.block)
    planned = netlist.device_cells(DESIGN)
    drawn = []
    for plan in planned:
        if plan.kind == "mos_array":
            drawn += [device.name for device in plan.devices]
        elif plan.kind == "rppd_string":
            drawn += [segment.name for segment in plan.segments]
        else:
            drawn += plan.units
    assert sorted(drawn) == sorted(line.name for line in cells.parse(text))


def test_signoff_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    central = [cell.name for cell in DESIGN.cells if cell.kind in specs.CELL_KINDS]
    planned = netlist.device_cells(DESIGN)
    assert config["library"]["cells"] == central + [plan.name for plan in planned]
    extracted = {cell["name"] for cell in config["cell"] if cell.get("parasitics") == "rc"}
    signal = {plan.name for plan in planned if plan.kind == "mos_array" and plan.style == "rf"}
    assert signal == {f"lna_{name}" for name in cells.RF_ARRAYS}
    assert signal <= extracted


def test_the_central_cells_as_plans():
    plan = cells.central_cell(DESIGN.cell("lna_m1"))
    assert plan.style == "ring" and cells.ports(plan) == ["D", "G", "S", "VSS"]
    string = cells.central_cell(DESIGN.cell("lna_rf"))
    assert cells.ports(string) == ["A", "B", "VSS"] and len(string.segments) == 2
    capacitor = cells.central_cell(DESIGN.cell("lna_cm"))
    assert cells.ports(capacitor) == ["TOP", "BOT"] and len(capacitor.units) == 4
