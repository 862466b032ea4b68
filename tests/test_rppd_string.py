# ==============================================================================
# test_rppd_string.py   rppd strings: segments, drawing and refusals
# ==============================================================================

import os
import shutil

import klayout.db as db
import pytest

import tilerun
from conftest import SPEC
from copse import cells, netlist, ngspice, units
from copse import spec as specs
from copse.layout import rppd_string

DESIGN = specs.load(SPEC)


def _string(name, nets, length=3e-6, width=1e-6, bulk="VSS"):
    resistors = [cells.Resistor(f"xr{index + 1}", length, first, second)
                 for index, (first, second) in enumerate(zip(nets, nets[1:]))]
    return cells.RppdCell(name, width, resistors, bulk)


def _block_strings():
    plans = cells.block_cells(netlist.render(DESIGN, DESIGN.block))
    return {plan.name: plan for plan in plans if plan.kind == "rppd_string"}


# ------------------------------------------------------------------------------
# Segments of the netlister
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length, count", [(19.995e-6, 1), (20e-6, 1), (20.005e-6, 2)])
def test_split_point(length, count):
    resistance = netlist.rppd_resistance(1e-6, length)
    drawn, each = netlist.rppd_segments(resistance, 1e-6)
    assert drawn == count
    assert count * netlist.rppd_resistance(1e-6, each) == pytest.approx(resistance, rel=1e-3)


@pytest.mark.parametrize("name", ["rf", "rg"])
def test_feedback_and_divider_stay_single(name):
    text = SPEC.read_text().replace(f'{name}   = {{ resistance = "', f'{name}   = {{ resistance = "9')
    design = specs.parse(text)
    lines = [line.split() for line in netlist.render(design, design.block).splitlines()]
    units_of_name = [words for words in lines if words and words[0].startswith(f"X{name.upper()}")]
    assert [words[0] for words in units_of_name] == [f"X{name.upper()}"]
    length = units.parse(next(word for word in units_of_name[0] if word.startswith("l="))[2:])
    assert length > 3 * netlist.RPPD_SEGMENT
    resistance = netlist.rppd_resistance(2e-6, length)
    assert netlist.rppd_segments(resistance, 2e-6, single=True) == (1, pytest.approx(length))
    assert netlist.rppd_segments(resistance, 2e-6)[0] > 3


# A listed miss: xrd (107.092 ohm at 4 um) reads 106.932 ohm on the 5 nm grid,
# -0.15 %, because one grid step of its length is 0.32 ohm.
MISSES = {"lna_xrd": "the 5 nm grid holds xrd only to -0.15 %"}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in sorted(_block_strings())])
def test_segments_sum_to_the_value(name):
    plan = _block_strings()[name]
    key = plan.name.split("_", 1)[1][1:]
    total = sum(netlist.rppd_resistance(plan.width, segment.length) for segment in plan.segments)
    assert total == pytest.approx(DESIGN.block.values[key]["resistance"], rel=1e-3), plan.name


def test_string_schematic_simulates_to_the_formula(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")), "the kit is missing"
    plan = _block_strings()["lna_xrc"]
    assert len(plan.segments) == 4
    formula = sum(netlist.rppd_resistance(plan.width, segment.length) for segment in plan.segments)
    res, _ = ngspice.library("ihp-sg13g2", "cornerRES")
    deck = ["* lna_xrc at res_typ", f'.lib "{res}" res_typ', ".temp 27", netlist.render_plan(DESIGN, plan),
            "vend vcd 0 0.1", "x1 vcd 0 0 lna_xrc",
            ".control", "set wr_vecnames", "set wr_singlescale", "op", "let r = -0.1 / i(vend)",
            "wrdata op.txt r", ".endc", ".end"]
    folder = ngspice.prepare(tmp_path / "xrc", "ihp-sg13g2")
    ngspice.run(folder, "deck.spice", "\n".join(deck) + "\n")
    simulated = ngspice.read_table(folder / "op.txt", ["r"])["r"][0]
    assert simulated == pytest.approx(formula, rel=1e-3)


# ------------------------------------------------------------------------------
# Drawn strings
# ------------------------------------------------------------------------------
# One tiler run draws every good plan and the block's strings, to keep the
# klayout start-ups few.

DRAWN = {
    "one":        (_string("one", ["x", "xf"], length=6.675e-6, width=2e-6), 3),
    "four":       (_string("four", ["A", "n1", "n2", "n3", "B"]), 6),
    "last_bulk":  (_string("last_bulk", ["t", "r1", "r2", "VSS"]), 4),
    "first_bulk": (_string("first_bulk", ["VSS", "r1", "s"]), 3),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd")
    plans = [plan for plan, _ in DRAWN.values()] + list(_block_strings().values())
    status, output = tilerun.run(folder, *plans)
    assert status == 0, output
    return folder


def _read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.top_cell()


def _region(layout, cell, number):
    return db.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()


@pytest.mark.parametrize("name", DRAWN)
def test_segments_and_dummies_drawn(drawn, name):
    plan, _ = DRAWN[name]
    layout, top = _read(drawn, name)
    instances = [instance.cell.name for instance in top.each_inst()]
    assert len(instances) == len(plan.segments) + 2
    assert all(cell.startswith("rppd") for cell in instances)
    bodies = list(_region(layout, top, 128).each())
    assert len(bodies) == len(plan.segments) + 2
    for body in bodies:
        box = body.bbox()
        assert (box.width(), box.height()) == (round(plan.width * 1e9), round(plan.segments[0].length * 1e9))


@pytest.mark.parametrize("name", DRAWN)
def test_heads_joined_in_series(drawn, name):
    # The ring holds the dummy heads and any end on the bulk; every other
    # group of heads is an end or a joint between two segments.
    plan, groups = DRAWN[name]
    layout, top = _read(drawn, name)
    assert _region(layout, top, 8).count() == groups


def test_ports_leave_the_ring(drawn):
    expected = {
        "one":        {"x": ("Metal2", "bottom"), "xf": ("Metal2", "top"), "VSS": ("Metal1", "left")},
        "four":       {"A": ("Metal2", "bottom"), "B": ("Metal2", "bottom"), "VSS": ("Metal1", "left")},
        "last_bulk":  {"t": ("Metal2", "bottom"), "VSS": ("Metal1", "left")},
        "first_bulk": {"s": ("Metal2", "bottom"), "VSS": ("Metal1", "left")},
    }
    for name, sides in expected.items():
        ports = tilerun.ports(drawn, name)
        assert {port["name"]: (port["layer"], port["side"]) for port in ports} == sides, name
        layout, top = _read(drawn, name)
        ring = _region(layout, top, 8).bbox()
        metal2 = _region(layout, top, 10)
        for port in ports:
            box = db.Box(*port["box"])
            if port["layer"] == "Metal2":
                assert (db.Region(box) - metal2).is_empty(), (name, port["name"])
                assert box.top == ring.top if port["side"] == "top" else box.bottom == ring.bottom


def test_block_strings_drawn(drawn):
    strings = _block_strings()
    assert sorted(strings) == ["lna_xr3", "lna_xr4", "lna_xrbp", "lna_xrc", "lna_xrd", "lna_xrf", "lna_xrg",
                               "lna_xrpr", "lna_xrr", "lna_xrv0", "lna_xrv2"]
    for name, plan in strings.items():
        assert [port["name"] for port in tilerun.ports(drawn, name)] == cells.ports(plan)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def _edited(edit):
    plan = cells.to_dict(_string("bad", ["A", "n1", "B"]))
    edit(plan)
    return plan


def _set(key, value):
    return lambda plan: plan.update({key: value})


def _segment(index, key, value):
    return lambda plan: plan["segments"][index].update({key: value})


def _drop(key, index=None):
    return lambda plan: (plan if index is None else plan["segments"][index]).pop(key)


REFUSED = {
    "narrow":         (_set("width", 0.495e-6), "0.495 um is outside"),
    "short":          (lambda plan: [segment.update(length=0.495e-6) for segment in plan["segments"]],
                       "segment length 0.495 um is outside"),
    "no_segment":     (_set("segments", []), "has no segment"),
    "unequal":        (_segment(1, "length", 3.005e-6), "must be equal, not 3, 3.005 um"),
    "broken_chain":   (_segment(1, "first", "n2"), "not one chain"),
    "missing_width":  (_drop("width"), "has no 'width'"),
    "missing_second": (_drop("second", 1), "has no 'second'"),
}


@pytest.mark.parametrize("name", REFUSED)
def test_refused_plan_writes_no_gds(tmp_path, name):
    edit, message = REFUSED[name]
    good = _string("good", ["A", "B"])
    status, output = tilerun.run(tmp_path, good, _edited(edit))
    assert status == 1
    assert message in output
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.ports.json"))


@pytest.mark.parametrize("edit, message", [edit for edit in REFUSED.values()] + [
    (_set("width", 1000.005e-6), "1000.005 um is outside"),
    (lambda plan: [segment.update(length=1000.005e-6) for segment in plan["segments"]], "1000.005 um is outside"),
    (_segment(0, "length", 3.005e-6), "must be equal, not 3.005, 3 um"),
    (lambda plan: [segment.update(length=3.0025e-6) for segment in plan["segments"]], "off the 5 nm grid"),
    (_set("width", "1u"), "is not a number"),
    (_segment(1, "second", "A"), "visits a net twice"),
    (_segment(0, "second", "VSS"), "not one chain"),
    (lambda plan: (plan["segments"][0].update(second="VSS"), plan["segments"][1].update(first="VSS")),
     "inner node of the string is on the bulk net VSS"),
    (_set("segments", {"xr1": 1}), "not a list"),
    (_set("segments", ["xr1"]), "not a mapping"),
    (_set("bulk", ""), "is not a net name"),
])
def test_plan_refusals(edit, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        rppd_string.read_plan(_edited(edit))


def test_least_plan_reads():
    plan = cells.to_dict(_string("least", ["A", "n1", "VSS"], length=0.5e-6, width=0.5e-6))
    assert rppd_string.read_plan(plan) == (500, 500, ["A", "n1", "VSS"], "VSS")
