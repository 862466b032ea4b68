# ==============================================================================
# test_cmim_array.py   cap_cmim arrays drawn by the tiler, and their units
# ==============================================================================

import os
import shutil

import klayout.db as db
import pytest

import tilerun
from conftest import SPEC
from copse import cells as plans
from copse import netlist, ngspice
from copse import spec as specs

MIM          = (36, 0)
TOPMETAL1    = (126, 0)
METAL5       = (67, 0)
UNDER_METALS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
                "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0)}


def _plan(name, width, count, rows, columns, length=None, top="TOP", bottom="BOT"):
    cell = plans.CmimCell(name, width, width if length is None else length,
                          [f"xc{index + 1}" for index in range(count)], top, bottom, rows, columns)
    return plans.to_dict(cell)


def _layers(path):
    """Every layer of a GDS top cell, flattened and merged, by (layer, datatype)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        regions[info.layer, info.datatype] = db.Region(top.begin_shapes_rec(index)).merged()
    return regions, top.bbox()


def _region(regions, key):
    return regions.get(key, db.Region())


# ------------------------------------------------------------------------------
# Drawn arrays
# ------------------------------------------------------------------------------

DRAWN = [
    ("cm_one", _plan("cm_one", 5e-6, 1, 1, 1), 1),
    ("cm_full", _plan("cm_full", 5e-6, 4, 2, 2), 4),
    ("cm_gap", _plan("cm_gap", 5e-6, 3, 2, 2, top="RFIN", bottom="xf"), 3),
    ("cm_least", _plan("cm_least", 1.14e-6, 2, 1, 2, length=1.145e-6), 2),
    ("cm_greatest", _plan("cm_greatest", 75e-6, 1, 1, 1), 1),
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmim")
    status, output = tilerun.run(folder, *(plan for _, plan, _ in DRAWN))
    assert status == 0, output
    return folder


@pytest.mark.parametrize("name, plan, count", DRAWN, ids=[name for name, _, _ in DRAWN])
def test_one_mim_a_unit_and_empty_places_left_empty(drawn, name, plan, count):
    regions, _ = _layers(drawn / f"{name}.gds")
    mims = list(_region(regions, MIM).each())
    assert len(mims) == count
    for mim in mims:
        box = mim.bbox()
        assert (box.width(), box.height()) == (round(plan["unit_width"] * 1e9), round(plan["unit_length"] * 1e9))


@pytest.mark.parametrize("name, plan, count", DRAWN, ids=[name for name, _, _ in DRAWN])
def test_plates_strapped_into_one_net_each(drawn, name, plan, count):
    regions, _ = _layers(drawn / f"{name}.gds")
    assert _region(regions, TOPMETAL1).count() == 1
    assert _region(regions, METAL5).count() == 1
    mim = _region(regions, MIM)
    assert (mim - _region(regions, TOPMETAL1)).is_empty()
    assert (mim - _region(regions, METAL5)).is_empty()


@pytest.mark.parametrize("name, plan, count", DRAWN, ids=[name for name, _, _ in DRAWN])
def test_no_lower_metal_under_a_mim(drawn, name, plan, count):
    regions, _ = _layers(drawn / f"{name}.gds")
    mim = _region(regions, MIM)
    assert not mim.is_empty()
    for metal, key in UNDER_METALS.items():
        assert (mim & _region(regions, key)).is_empty(), metal


@pytest.mark.parametrize("name, plan, count", DRAWN, ids=[name for name, _, _ in DRAWN])
def test_ports_on_their_metal_at_the_outline(drawn, name, plan, count):
    regions, outline = _layers(drawn / f"{name}.gds")
    ports = {port["name"]: port for port in tilerun.ports(drawn, name)}
    assert sorted(ports) == sorted(plan["ports"])
    top, bottom = ports[plan["top"]], ports[plan["bottom"]]
    assert (top["net"], top["layer"], top["side"]) == (plan["top"], "TopMetal1", "left")
    assert (bottom["net"], bottom["layer"], bottom["side"]) == (plan["bottom"], "Metal5", "bottom")
    assert top["box"][0] == outline.left
    assert bottom["box"][1] == outline.bottom
    mim = _region(regions, MIM)
    for port, metal in ((top, TOPMETAL1), (bottom, METAL5)):
        pin = db.Region(db.Box(*port["box"]))
        assert (pin - _region(regions, metal)).is_empty(), port["name"]
        assert (pin & mim).is_empty(), port["name"]


# ------------------------------------------------------------------------------
# Refused plans
# ------------------------------------------------------------------------------

def _without_rows():
    plan = _plan("cm_garbled", 5e-6, 4, 2, 2)
    del plan["rows"]
    return plan


REFUSED = [
    ("wide", _plan("cm_wide", 75.005e-6, 1, 1, 1), "over the greatest unit side of 75 um"),
    ("narrow", _plan("cm_narrow", 1.135e-6, 1, 1, 1, length=2e-6), "under the least MIM side of 1.14 um"),
    ("small", _plan("cm_small", 1.14e-6, 1, 1, 1), "under the least MIM area of 1.3 um2"),
    ("crowded", _plan("cm_crowded", 5e-6, 3, 1, 2), "3 units do not fit in 1 x 2 places"),
    ("empty", _plan("cm_empty", 5e-6, 0, 1, 1), "holds no unit"),
    ("garbled", _without_rows(), "the plan lacks rows"),
]


@pytest.mark.parametrize("case, plan, message", REFUSED, ids=[case for case, _, _ in REFUSED])
def test_undrawable_plan_writes_nothing(tmp_path, case, plan, message):
    status, output = tilerun.run(tmp_path, plan)
    assert status == 1, output
    assert message in output
    assert not list(tmp_path.glob("*.gds"))
    assert not list(tmp_path.glob("*.ports.json"))


# ------------------------------------------------------------------------------
# Units of the netlister
# ------------------------------------------------------------------------------

def test_one_unit_just_under_the_greatest():
    greatest = netlist.cmim_capacitance(netlist.CMIM_SIDE)
    count, side = netlist.cmim_units(greatest * (1 - 1e-6))
    assert count == 1
    assert side == pytest.approx(netlist.CMIM_SIDE, rel=0, abs=1e-12)


def test_two_units_just_over_the_greatest():
    greatest = netlist.cmim_capacitance(netlist.CMIM_SIDE)
    count, side = netlist.cmim_units(greatest * (1 + 1e-6))
    assert count == 2
    assert side < netlist.CMIM_SIDE
    assert 2 * netlist.cmim_capacitance(side) == pytest.approx(greatest, rel=2e-4, abs=0)


def test_feedback_capacitor_simulates_to_its_units_and_the_spec(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")), "the kit is missing"
    design = specs.load(SPEC)
    plan = next(cell for cell in netlist.device_cells(design) if cell.name == "lna_xcf")
    assert len(plan.units) == 3
    cap, _ = ngspice.library("ihp-sg13g2", "cornerCAP")

    # the cell's schematic on an ac source at 100 MHz
    deck = ["* lna_xcf at cap_typ", f'.lib "{cap}" cap_typ', ".temp 27", netlist.render_plan(design, plan),
            "v1 top 0 dc 0 ac 1", "x1 top 0 lna_xcf",
            ".control", "set wr_vecnames", "set wr_singlescale", "ac lin 1 100meg 100meg",
            "let c_xcf = imag(-i(v1)) / (2 * pi * 100e6)", "wrdata ac.txt c_xcf", ".endc", ".end"]
    folder = ngspice.prepare(tmp_path / "xcf", "ihp-sg13g2")
    ngspice.run(folder, "deck.spice", "\n".join(deck) + "\n")
    simulated = ngspice.read_table(folder / "ac.txt", ["c_xcf"])["c_xcf"][0]

    formula = len(plan.units) * netlist.cmim_capacitance(plan.unit_width)
    assert simulated == pytest.approx(formula, rel=1e-4, abs=0)
    assert simulated == pytest.approx(design.block["cf"]["capacitance"], rel=1e-3, abs=0)
