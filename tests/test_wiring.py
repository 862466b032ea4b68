# ==============================================================================
# test_wiring.py   per-finger wiring by capacitor sum and by .ac
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, SPEC
from copse.limits import Corner
from copse.measure import wiring

FEMTO   = 1e-15
KIT     = "ihp-sg13g2"
TT      = Corner("tt", "tt", 1.2, 27.0)
ARRAY   = wiring.Terminals("D", "G", "S", "VSS")
POINT   = wiring.Point(0.55, 0.6)

HEADER  = ".subckt hand D G S VSS\n"
FINGER  = "X0 D G S VSS sg13_lv_nmos w=5u l=0.13u\n"


def _netlist(tmp_path, text):
    path = tmp_path / "hand.spice"
    path.write_text(text)
    return path


@pytest.fixture
def kit():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), KIT)), "the kit is missing"
    return KIT


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_hand_netlist_is_read():
    netlist = wiring.read(CASES / "wiring_sum.spice")
    assert netlist.name == "wiring_sum" and netlist.ports == ("D", "G", "S", "VSS")
    assert len(netlist.devices) == 3 and len(netlist.capacitors) == 8 and len(netlist.resistors) == 6
    assert dict(netlist.devices[0].params)["ps"] == "5.38u"


@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", r"wiring_garbled.spice:7: a wiring element takes two nodes"),
    ("wiring_one_net.spice", r"wiring_one_net.spice:8: Cw1 joins two nodes of net D"),
    ("wiring_not_number.spice", r"wiring_not_number.spice:7: '1.3xf' is not a number"),
])
def test_bad_case_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    (HEADER + FINGER, "has no .ends"),
    (FINGER + HEADER + ".ends\n", "outside the subcircuit"),
    (HEADER + FINGER + ".ends\nCw0 D G 1f\n", "outside the subcircuit"),
    (HEADER + FINGER + "L1 D G 1n\n.ends\n", "not a device, Cw, Rw or ground tie line"),
    (HEADER + FINGER + "Rw0 D__a G__a 5\n.ends\n", "joins nets D and G"),
    (HEADER + FINGER + "Rw0 D D__a 5\nCw0 D__b G 1f\n.ends\n", "node D__b is not joined to port D"),
    (HEADER + FINGER + "Cw0 D__a n1 1f\n.ends\n", "net n1 is not a port"),
    (HEADER + "X0 D G S VSS sg13_lv_nmos w=5u l=0.13u\n.subckt other A\n.ends\n", "a second subcircuit"),
    (HEADER + "X0 D G S VSS nomodel w=5u\n.ends\n", "not a device line"),
    (HEADER + "X0 D G S VSS sg13_lv_nmos w=5u 0.13u\n.ends\n", "'0.13u' is not key=value"),
    (HEADER + "* note\n+ w=5u\n.ends\n", "a continuation follows no element"),
    (HEADER + ".ends\n", "holds no device"),
    ("* nothing\n", "holds no subcircuit"),
    (HEADER + FINGER + ".ends other\n", "does not close hand"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read(_netlist(tmp_path, text))


# ------------------------------------------------------------------------------
# Route 1
# ------------------------------------------------------------------------------

def test_capacitor_sum_a_finger():
    figures = wiring.capacitor_sum(wiring.read(CASES / "wiring_sum.spice"), ARRAY)
    assert figures.fingers == 2 and figures.width == pytest.approx(5e-6)
    assert figures.drain_gate == pytest.approx(2 * FEMTO)
    assert figures.drain_source == pytest.approx(6 * FEMTO)
    assert figures.drain_ring == pytest.approx(0.25 * FEMTO)
    assert figures.gate_source == pytest.approx(1 * FEMTO)
    assert figures.gate_ring == pytest.approx(0.125 * FEMTO)
    assert figures.cgg == pytest.approx(3.125 * FEMTO)
    assert figures.cgd == pytest.approx(2 * FEMTO)
    assert figures.cdd == pytest.approx(8.25 * FEMTO)


def test_capacitor_sum_ignores_order(tmp_path):
    lines = (CASES / "wiring_sum.spice").read_text().splitlines()
    swapped = []
    for line in lines:
        words = line.split()
        swapped.append(" ".join([words[0], words[2], words[1], words[3]]) if line.startswith("Cw") else line)
    body = [line for line in swapped if line.startswith("Cw")]
    others = [line for line in swapped if not line.startswith("Cw")]
    text = "\n".join(others[:-1] + body[::-1] + others[-1:]) + "\n"
    figures = wiring.capacitor_sum(wiring.read(_netlist(tmp_path, text)), ARRAY)
    written = wiring.capacitor_sum(wiring.read(CASES / "wiring_sum.spice"), ARRAY)
    assert vars(figures) == pytest.approx(vars(written), rel=1e-12)


def test_given_finger_count_replaces_the_count():
    netlist = wiring.read(CASES / "wiring_sum.spice")
    assert wiring.capacitor_sum(netlist, ARRAY, fingers=4).drain_gate == pytest.approx(1 * FEMTO)
    with pytest.raises(wiring.WiringError, match="positive whole number"):
        wiring.capacitor_sum(netlist, ARRAY, fingers=0)


def test_ring_on_the_source_is_not_counted_twice():
    figures = wiring.capacitor_sum(wiring.read(CASES / "wiring_one_pmos.spice"),
                                   wiring.Terminals("D", "G", "VDD", "VDD"))
    assert figures.drain_source == pytest.approx(10 * FEMTO) and figures.drain_ring is None
    assert figures.cdd == pytest.approx(10 * FEMTO) and figures.cgg == 0


@pytest.mark.parametrize("terminals, message", [
    (wiring.Terminals("D", "G", "S", "VDD"), "VDD is not a port"),
    (wiring.Terminals("D", "G", "S", "S"), "ports VSS are no terminal"),
    (wiring.Terminals("D", "D", "S", "VSS"), "must be three nets"),
    (wiring.Terminals("D", "VSS", "S", "G"), "no device has its gate on VSS"),
])
def test_wrong_terminals_fail(terminals, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.capacitor_sum(wiring.read(CASES / "wiring_sum.spice"), terminals)


def test_unequal_fingers_fail(tmp_path):
    text = HEADER + FINGER + "X1 D G S VSS sg13_lv_nmos w=2.5u l=0.13u\n.ends\n"
    with pytest.raises(wiring.WiringError, match="unequal widths"):
        wiring.capacitor_sum(wiring.read(_netlist(tmp_path, text)), ARRAY)


# ------------------------------------------------------------------------------
# Lead resistance
# ------------------------------------------------------------------------------

def _resistors(*branches):
    return [wiring.Element(f"Rw{index}", first, second, value, index)
            for index, (first, second, value) in enumerate(branches)]


def _reversed(branches):
    return [(second, first, value) for first, second, value in reversed(branches)]


SERIES   = [("P", "a", 0.5), ("a", "T", 1.5)]
PARALLEL = [("P", "T", 3.0), ("P", "a", 1.0), ("a", "T", 0.5)]
BRIDGE   = [("P", "a", 1.0), ("P", "b", 2.0), ("a", "T", 2.0), ("b", "T", 1.0), ("a", "b", 1.0)]


@pytest.mark.parametrize("branches, sinks, expected", [
    (SERIES, ["T"], 2.0),
    (PARALLEL, ["T"], 1.0),
    (BRIDGE, ["T"], 1.4),
    # two terminal nodes taken as one: the branch between them carries nothing
    ([("P", "t0", 11.2257), ("P", "t1", 11.0064), ("t0", "t1", 4.77256)], ["t0", "t1"], 5.55748),
    ([("P", "t0", 1.0), ("P", "t1", 3.0)], ["t0", "t1"], 0.75),
    ([("P", "t0", 1.0), ("P", "t1", 3.0)], ["t1", "t0"], 0.75),
])
def test_lead_of_a_hand_network(branches, sinks, expected):
    assert wiring.resistance(_resistors(*branches), "P", sinks) == pytest.approx(expected, rel=1e-5)
    assert wiring.resistance(_resistors(*_reversed(branches)), "p", [sink.upper() for sink in sinks]) \
        == pytest.approx(expected, rel=1e-5)


def test_lead_through_a_zero_ohm_element_and_from_a_terminal():
    assert wiring.resistance(_resistors(("P", "a", 0.0), ("a", "T", 2.0)), "P", ["T"]) == pytest.approx(2.0)
    assert wiring.resistance(_resistors(("P", "T", 2.0)), "P", ["P"]) == 0.0


@pytest.mark.parametrize("branches, sinks, message", [
    ([("P", "a", 1.0), ("b", "T", 1.0)], ["T"], "port p has no path to any terminal"),
    ([("P", "t0", 1.0), ("b", "t1", 1.0)], ["t0", "t1"], "port p has no path to terminals t1"),
    ([("P", "T", -1.0)], ["T"], "negative value"),
    ([("P", "T", 1.0)], [], "no terminal node"),
])
def test_lead_that_cannot_be_solved_fails(branches, sinks, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.resistance(_resistors(*branches), "P", sinks)


def test_leads_of_a_hand_netlist():
    leads = wiring.leads(wiring.read(CASES / "wiring_leads.spice"), ARRAY)
    assert leads.gate == pytest.approx(1.4) and leads.drain == pytest.approx(1.0)
    assert leads.source == pytest.approx(2.0)


def test_leads_ignore_the_order_of_lines(tmp_path):
    lines = (CASES / "wiring_leads.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    resistors = [line.split() for line in lines if line.startswith("Rw")]
    swapped = [" ".join([words[0], words[2], words[1], words[3]]) for words in reversed(resistors)]
    text = "\n".join(lines[:3] + devices[::-1] + swapped + lines[-1:]) + "\n"
    assert wiring.leads(wiring.read(_netlist(tmp_path, text)), ARRAY) \
        == wiring.leads(wiring.read(CASES / "wiring_leads.spice"), ARRAY)


def test_source_lead_on_the_ring_leaves_out_the_bulk_terminals(tmp_path):
    text = (".subckt hand D G VDD\n"
            "X0 D__a G VDD__s VDD__b sg13_lv_pmos w=5u l=0.13u\n"
            "Rw0 VDD VDD__s 1\nRw1 VDD VDD__b 0.1\nRw2 D D__a 0.5\n.ends\n")
    leads = wiring.leads(wiring.read(_netlist(tmp_path, text)), wiring.Terminals("D", "G", "VDD", "VDD"))
    assert (leads.gate, leads.drain, leads.source) == pytest.approx((0.0, 0.5, 1.0))


def test_lead_goals_by_cell():
    assert wiring.lead_goals("lna_xm1") == wiring.Leads(1.0, None, 0.32)
    assert wiring.lead_goals("lna_xm2") == wiring.Leads(1.0, None, None)
    assert wiring.met(1.0, wiring.GATE_LEAD) and not wiring.met(1.0001, wiring.GATE_LEAD)
    assert wiring.met(0.32, 0.32) and not wiring.met(0.3201, 0.32)


# ------------------------------------------------------------------------------
# Split schematic, agreement and goals
# ------------------------------------------------------------------------------

def test_split_schematic_keeps_devices_and_drops_wiring():
    text = wiring.split_text(wiring.read(CASES / "wiring_sum.spice"))
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt wiring_sum D G S VSS" and lines[-1] == ".ends wiring_sum"
    assert lines[1] == ("X0 D G S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u "
                        "w=5u l=0.13u pre_layout=0")
    assert lines[3].startswith("X2 S S S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0")
    assert len(lines) == 5


@pytest.mark.parametrize("capacitor, admitted, agreed", [
    (1.0, 1.199, True), (1.0, 1.201, False), (1.0, 0.801, True), (1.0, 0.799, False),
    (1.24, 1.0, True), (1.26, 1.0, False), (0.0, 0.1, False),
])
def test_routes_agree_within_a_fifth(capacitor, admitted, agreed):
    assert wiring.agree(capacitor, admitted) is agreed


def test_goals_by_finger_width():
    assert wiring.goal(5e-6) == (0.0675e-15, 0.324e-15)
    assert wiring.goal(2.5e-6) == (0.0585e-15, 0.1455e-15)
    assert wiring.goal(4e-6) is None
    assert wiring.met(0.0675e-15, 0.0675e-15) and not wiring.met(0.0676e-15, 0.0675e-15)
    assert wiring.met(0.1454e-15, 0.1455e-15) and not wiring.met(0.1456e-15, 0.1455e-15)


def test_ring_on_the_source_needs_no_body_bias():
    terminals = wiring.Terminals("OUT", "g4", "VSS", "VSS")
    assert wiring.voltages(terminals, wiring.Point(0.5, 0.45)) == {"out": 0.45, "g4": 0.5, "vss": 0.0}
    with pytest.raises(wiring.WiringError, match="VSB must be 0"):
        wiring.voltages(terminals, wiring.Point(0.5, 0.45, 0.1))


# ------------------------------------------------------------------------------
# Route 2
# ------------------------------------------------------------------------------

def test_admittance_reads_back_a_known_capacitor(tmp_path, kit):
    netlist = wiring.read(CASES / "wiring_one_device.spice")
    added = wiring.difference(netlist, ARRAY, POINT, tmp_path, kit, TT)
    assert added.fingers == 1
    for name in ("cgd", "cgg", "cdd"):
        assert getattr(added, name) == pytest.approx(10 * FEMTO, rel=0.01), name
    assert added.split.cgg > 0 and added.split.cgd > 0


def test_admittance_of_a_pmos_with_its_ring_on_the_source(tmp_path, kit):
    netlist = wiring.read(CASES / "wiring_one_pmos.spice")
    terminals = wiring.Terminals("D", "G", "VDD", "VDD")
    added = wiring.difference(netlist, terminals, wiring.Point(-0.65, -0.5), tmp_path, kit, TT)
    assert added.cdd == pytest.approx(10 * FEMTO, rel=0.01)
    assert abs(added.cgd) < 0.01 * FEMTO and added.split.cgg > 0


def test_command_prints_both_routes(tmp_path, kit, capsys):
    status = wiring.main(["wiring_one_device", "--netlist", str(CASES / "wiring_one_device.spice"),
                          "--nets", "D", "G", "S", "VSS", "--vgs", "0.55", "--vds", "0.6",
                          "--runs", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 0 and "the routes agree within 20 %" in printed
    assert re.search(r"^  Cgd +10\.0000 +(9\.9|10\.0)\d* +[+-]0\.\d% +0\.0675 over$", printed, re.MULTILINE)
    assert re.search(r"^  gate +1\.0000 +1\.0000 met$", printed, re.MULTILINE)
    assert re.search(r"^  source +1\.0000$", printed, re.MULTILINE)


def test_command_reports_a_gate_lead_just_over_its_goal(tmp_path, kit, capsys):
    text = (CASES / "wiring_one_device.spice").read_text().replace("Rw0 G G__a 1\n", "Rw0 G G__a 1.0001\n")
    path = tmp_path / "wiring_one_device.spice"
    path.write_text(text)
    status = wiring.main(["wiring_one_device", "--netlist", str(path), "--nets", "D", "G", "S", "VSS",
                          "--vgs", "0.55", "--vds", "0.6", "--runs", str(tmp_path / "runs")])
    assert status == 0
    assert re.search(r"^  gate +1\.0001 +1\.0000 over$", capsys.readouterr().out, re.MULTILINE)


def test_command_without_a_point_fails(tmp_path, capsys):
    assert wiring.main(["lna_m1", "--runs", str(tmp_path)]) == 1
    assert "needs --vgs and --vds" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Operating point from the block
# ------------------------------------------------------------------------------

def test_block_voltages_of_a_stand_in(tmp_path, kit):
    found = wiring.block_voltages(tmp_path, kit, TT, ["x", "RFIN", "OUT", "d1", "IREF", "VDD", "VSS"],
                                  CASES / "wiring_block.spice", CASES / "wiring_offchip.spice")
    assert found == pytest.approx({"x": 0.6, "rfin": 0.3, "out": 0.8, "d1": 0.4, "iref": 0.2,
                                   "vdd": 1.2, "vss": 0.0}, abs=1e-5)
    point = wiring.point_of(found, wiring.Terminals("OUT", "x", "d1", "VSS"))
    assert vars(point) == pytest.approx({"vgs": 0.2, "vds": 0.4, "vsb": 0.4}, abs=1e-5)


def test_block_voltage_of_an_unknown_net_fails(tmp_path, kit):
    with pytest.raises(wiring.WiringError, match="no such variable"):
        wiring.block_voltages(tmp_path, kit, TT, ["x", "nonet"],
                              CASES / "wiring_block.spice", CASES / "wiring_offchip.spice")


def test_block_voltages_without_the_block_fail(tmp_path, kit):
    with pytest.raises(wiring.WiringError, match="run make cells first"):
        wiring.block_voltages(tmp_path, kit, TT, ["x"], tmp_path / "lna.spice", CASES / "wiring_offchip.spice")


# ------------------------------------------------------------------------------
# lna_m1 as drawn
# ------------------------------------------------------------------------------

def _extracted(folder, cell):
    """A cell built and extracted in a folder of its own."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert shutil.which("signoff"), "signoff is not on PATH"
    build = subprocess.run([sys.executable, "-m", "copse", "build", cell, "--spec", str(SPEC),
                            "--out", str(folder / "cells"), "--benches", str(folder / "benches")],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    config = folder / "wiring.toml"
    config.write_text(f'include = "{ROOT / "signoff" / "lna.limits.toml"}"\n'
                      f'name    = "wiring"\n\n[library]\ncells      = ["{cell}"]\n'
                      f'layout     = "{folder}/cells/{{cell}}.gds"\n'
                      f'schematic  = "{folder}/cells/{{cell}}.spice"\nparasitics = "rc"\n')
    extract = subprocess.run(["signoff", "extract", str(config), cell], cwd=folder,
                             capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    return folder / "build" / "extracted" / f"{cell}.spice"


@pytest.fixture(scope="module")
def lna_m1(tmp_path_factory):
    return _extracted(tmp_path_factory.mktemp("lna_m1"), "lna_m1")


def test_lna_m1_by_both_routes(lna_m1, tmp_path, kit):
    result = wiring.measure("lna_m1", lna_m1, wiring.ARRAYS["lna_m1"], POINT, tmp_path / "runs", kit, TT)
    print(wiring.report(result))
    assert result.route1.fingers == 40
    assert result.route1.drain_gate == pytest.approx(0.135 * FEMTO, abs=0.002 * FEMTO)
    assert result.route1.drain_source == pytest.approx(0.648 * FEMTO, abs=0.005 * FEMTO)
    assert result.agreed


def test_lna_m1_gate_lead_is_its_one_wiring_resistor(lna_m1):
    # Magic writes the ring's whole gate as one Rw of 0.650 ohm from G to the
    # node that every finger's gate sits on.
    netlist = wiring.read(lna_m1)
    gates = [resistor for resistor in netlist.resistors if wiring.same(wiring.net(resistor.first), "G")]
    assert len(gates) == 1 and gates[0].value == pytest.approx(0.650, abs=0.005)
    leads = wiring.leads(netlist, wiring.ARRAYS["lna_m1"])
    assert leads.gate == pytest.approx(0.650, abs=0.005)
    assert 0 < leads.drain < 1 and 0 < leads.source < 1


# ------------------------------------------------------------------------------
# A signal array of the block
# ------------------------------------------------------------------------------

def test_cascode_array_by_both_routes(tmp_path, kit):
    # xm2 at its point in the block's schematic .op at tt (x 0.6825 V, vc
    # 0.8873 V, d1 0.2455 V)
    netlist = _extracted(tmp_path, "lna_xm2")
    point = wiring.Point(vgs=0.6418, vds=0.4370, vsb=0.2455)
    result = wiring.measure("lna_xm2", netlist, wiring.ARRAYS["lna_xm2"], point, tmp_path / "runs", kit, TT)
    print(wiring.report(result))
    assert result.route1.fingers == 17 and result.route1.width == pytest.approx(5e-6)
    for name in ("cgd", "cdd", "cgg"):
        first, second = getattr(result.route1, name), getattr(result.route2, name)
        assert second == pytest.approx(first, rel=wiring.AGREEMENT), name
    assert result.agreed
    assert result.route1.drain_gate <= wiring.goal(5e-6)[0]
