# ==============================================================================
# test_netlist.py   netlister ports, sizes and refusals
# ==============================================================================

import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import SPEC
from copse import cli, netlist, ngspice, units
from copse import spec as specs

DESIGN = specs.load(SPEC)
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

# the block's instances as drawn up, each with its nodes and device
BLOCK = {
    "XM1":  ("d1 RFIN VSS VSS", "sg13_lv_nmos"),
    "XM2":  ("x vc d1 VSS", "sg13_lv_nmos"),
    "XMP":  ("x gp VDD VDD", "sg13_lv_pmos"),
    "XCP":  ("RFIN gp", "cap_cmim"),
    "XRBP": ("gp pb VSS", "rppd"),
    "XCM":  ("RFIN VSS", "cap_cmim"),
    "XRF":  ("x RFIN VSS", "rppd"),
    "XRG":  ("RFIN VSS VSS", "rppd"),
    "XMN0": ("IREF IREF VSS VSS", "sg13_lv_nmos"),
    "XMN1": ("pb IREF VSS VSS", "sg13_lv_nmos"),
    "XMP0": ("pb pb VDD VDD", "sg13_lv_pmos"),
    "XMP1": ("vc pb VDD VDD", "sg13_lv_pmos"),
    "XRC":  ("vc vcd VSS", "rppd"),
    "XMCD": ("vcd vcd VSS VSS", "sg13_lv_nmos"),
    "XCVC": ("vc VSS", "cap_cmim"),
    "XMPR": ("b3 pb VDD VDD", "sg13_lv_pmos"),
    "XM3R": ("b3 b3 s3r VSS", "sg13_lv_nmos"),
    "XRR":  ("s3r VSS VSS", "rppd"),
    "XC3":  ("g3 x", "cap_cmim"),
    "XR3":  ("g3 b3 VSS", "rppd"),
    "XM3":  ("d3 g3 OUT VSS", "sg13_lv_nmos"),
    "XRD":  ("VDD d3 VSS", "rppd"),
    "XC4":  ("g4 d3", "cap_cmim"),
    "XR4":  ("g4 IREF VSS", "rppd"),
    "XM4":  ("OUT g4 VSS VSS", "sg13_lv_nmos"),
}


def _parse(text):
    """Return the subcircuit's name, its ports and its instances as (name, nodes, model, params)."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    header = lines[0].split()
    assert header[0] == ".subckt"
    assert lines[-1].split()[0] == ".ends"
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        devices.append((positional[0], positional[1:-1], positional[-1], params))
    return header[1], header[2:], devices


def _merged(devices):
    """Devices with the segments of an rppd string joined end to end and the
    units of a cap_cmim taken once, keyed by the instance's own name."""
    merged = {}
    for name, nodes, model, params in devices:
        instance = re.sub(r"_\d+$", "", name)
        if instance in merged and model == "rppd":
            merged[instance][0][1] = nodes[1]
        elif instance not in merged:
            merged[instance] = [list(nodes), model, params]
    return {name: (nodes, model, params) for name, (nodes, model, params) in merged.items()}


@pytest.mark.parametrize("cell", DESIGN.cells, ids=lambda cell: cell.name)
def test_ports_and_no_multiplier(cell):
    name, ports, devices = _parse(netlist.render(DESIGN, cell))
    assert name == ("lna" if cell.kind in specs.BLOCK_KINDS else cell.name)
    assert tuple(ports) == netlist.PORTS[cell.kind]
    assert devices
    for device in devices:
        assert "m" not in device[3], f"{device[0]} carries m="


def test_nmos_array_sizes():
    cell = DESIGN.cell("lna_m1")
    _, _, devices = _parse(netlist.render(DESIGN, cell))
    main = [device for device in devices if device[1][1] == "G"]
    dummies = [device for device in devices if device[0].startswith("XD")]
    assert len(main) == 1
    _, nodes, model, params = main[0]
    assert nodes == ["D", "G", "S", "VSS"] and model == cell["model"]
    assert units.parse(params["w"]) == pytest.approx(cell["fingers"] * cell["finger_width"])
    assert units.parse(params["l"]) == pytest.approx(cell["length"])
    assert int(params["ng"]) == cell["fingers"]
    assert len(dummies) == 2
    for _, nodes, _, params in dummies:
        assert nodes == ["S", "S", "S", "VSS"]
        assert units.parse(params["w"]) == pytest.approx(cell["finger_width"])
        assert int(params["ng"]) == 1


def test_cmim_array_sizes():
    cell = DESIGN.cell("lna_cm")
    _, _, devices = _parse(netlist.render(DESIGN, cell))
    assert len(devices) == cell["rows"] * cell["columns"]
    for _, nodes, model, params in devices:
        assert nodes == ["TOP", "BOT"] and model == "cap_cmim"
        assert units.parse(params["w"]) == pytest.approx(cell["unit_width"])
        assert units.parse(params["l"]) == pytest.approx(cell["unit_length"])


def test_rppd_string_is_one_chain():
    cell = DESIGN.cell("lna_rf")
    _, _, devices = _parse(netlist.render(DESIGN, cell))
    dummies = [device for device in devices if device[0].startswith("XD")]
    devices = [device for device in devices if not device[0].startswith("XD")]
    assert len(devices) == cell["segments"] and len(dummies) == 2
    for _, nodes, model, params in dummies:
        assert nodes == ["VSS", "VSS", "VSS"] and model == "rppd" and params["b"] == "0"
    node = "A"
    for _, nodes, model, params in devices:
        assert model == "rppd" and params["b"] == "0" and nodes[2] == "VSS"
        assert nodes[0] == node
        node = nodes[1]
        assert units.parse(params["w"]) == pytest.approx(cell["width"])
        assert units.parse(params["l"]) == pytest.approx(cell["length"])
    assert node == "B"


# ------------------------------------------------------------------------------
# Block lna
# ------------------------------------------------------------------------------

def _block(design=DESIGN, name="lna_ssf"):
    """The first schematic, lna_ssf, unless another candidate is named, with its
    strings and split capacitors merged."""
    _, ports, devices = _parse(netlist.render(design, design.cell(name)))
    return ports, _merged(devices)


def _lines(design=DESIGN, name="lna_ssf"):
    _, _, devices = _parse(netlist.render(design, design.cell(name)))
    return {name: (nodes, model, params) for name, nodes, model, params in devices}


def test_block_ports_in_order():
    ports, _ = _block()
    assert ports == ["RFIN", "OUT", "IREF", "VDD", "VSS"]


def test_block_instances_and_nodes():
    _, devices = _block()
    assert sorted(devices) == sorted(BLOCK)
    for name, (nodes, model) in BLOCK.items():
        assert (" ".join(devices[name][0]), devices[name][1]) == (nodes, model), name


def test_block_holds_kit_devices_only():
    text = netlist.render(DESIGN, DESIGN.cell("lna_ssf"))
    lines = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
    assert len(lines) == len(_lines())
    for line in lines:
        words = line.split()
        assert words[0].startswith("X"), line
        assert [word for word in words if "=" not in word][-1] in KIT_DEVICES, line
        assert not any(word.lower().startswith("m=") for word in words), line


@pytest.mark.parametrize("name", ["lna_ssf", "lna"])
def test_block_sizes_follow_the_spec(name):
    devices = _lines(name=name)
    cell = DESIGN.cell(name)
    for key, values in cell.values.items():
        label = "X" + key.upper()
        units_of_key = [name for name in devices if name == label or re.fullmatch(label + r"_\d+", name)]
        _, model, params = devices[units_of_key[0]]
        width, length = units.parse(params["w"]), units.parse(params["l"])
        if model.startswith("sg13_lv"):
            assert width == pytest.approx(values["fingers"] * values["finger_width"]), key
            assert length == pytest.approx(values["length"]), key
            assert int(params["ng"]) == values["fingers"], key
        elif model == "rppd":
            # every segment carries its own heads
            lengths = {devices[unit][2]["l"] for unit in units_of_key}
            assert params["b"] == "0" and width == pytest.approx(values["width"]) and len(lengths) == 1, key
            assert round(length / specs.GRID) * specs.GRID == pytest.approx(length, abs=1e-15), key
            assert length <= netlist.RPPD_SEGMENT or key in netlist.SINGLE, key
            resistance = len(units_of_key) * netlist.rppd_resistance(width, length)
            assert resistance == pytest.approx(values["resistance"], rel=2e-3), key
        else:
            assert width == length, key
            total = len(units_of_key) * netlist.cmim_capacitance(width)
            assert total == pytest.approx(values["capacitance"], rel=2e-3, abs=0), key


@pytest.mark.parametrize("name", ["lna_ssf", "lna"])
def test_strings_run_in_series(name):
    devices = _lines(name=name)
    strings = {}
    for label, (nodes, model, _) in devices.items():
        match = re.fullmatch(r"(X\w+?)_(\d+)", label)
        if model == "rppd" and match:
            strings.setdefault(match.group(1), []).append((int(match.group(2)), nodes))
    assert strings
    for label, segments in strings.items():
        segments.sort()
        assert [index for index, _ in segments] == list(range(1, len(segments) + 1)), label
        for (_, first), (_, second) in zip(segments, segments[1:]):
            assert first[1] == second[0] and first[1] not in ("VSS", "VDD"), label


def test_large_capacitance_is_split_into_equal_units():
    data = specs.parse(SPEC.read_text().replace('cp   = { capacitance = "2000f" }',
                                                 'cp   = { capacitance = "20p" }'))
    devices = _lines(data)
    units_of_cp = sorted(name for name in devices if name.startswith("XCP"))
    assert units_of_cp == ["XCP_1", "XCP_2", "XCP_3"]
    sides = {devices[name][2]["w"] for name in units_of_cp}
    assert len(sides) == 1
    side = units.parse(sides.pop())
    assert side <= netlist.CMIM_SIDE
    assert 3 * netlist.cmim_capacitance(side) == pytest.approx(20e-12, rel=2e-3, abs=0)
    for name in units_of_cp:
        assert devices[name][0] == ["RFIN", "gp"]


def test_undrawable_rppd_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text(SPEC.read_text().replace('rd   = { resistance = "121",   width = "4u" }',
                                            'rd   = { resistance = "121",   width = "0.5u" }'))
    out, benches = tmp_path / "out", tmp_path / "benches"
    assert cli.main(["build", "--spec", str(bad), "--out", str(out), "--benches", str(benches),
                     "--no-layout"]) == 1
    assert "cell lna_ssf.rd: 121 ohm at 500n needs an rppd" in capsys.readouterr().err
    assert not out.exists() and not benches.exists() and not (tmp_path / "candidates").exists()


# ------------------------------------------------------------------------------
# Off-chip values of the benches
# ------------------------------------------------------------------------------

def test_offchip_is_one_param_line():
    lines = netlist.offchip(DESIGN).splitlines()
    assert lines[0].startswith("*") and "copse build" in lines[0] and str(SPEC.name) in lines[0]
    params = [line for line in lines if line.startswith(".param")]
    assert len(params) == 1 and len(lines) == 2
    names = [word.split("=")[0] for word in params[0].split()[1:]]
    assert names == ["la", "rla", "cblock", "cpad", "rport", "iref"]


def test_offchip_series_resistance_of_la():
    values = dict(word.split("=") for word in netlist.offchip(DESIGN).split(".param")[1].split())
    assert units.parse(values["la"]) == pytest.approx(3.08e-9)
    assert units.parse(values["rla"]) == pytest.approx(1.16, rel=5e-3)
    assert units.parse(values["iref"]) == pytest.approx(100e-6)


def test_build_writes_the_block_and_offchip_without_layout(tmp_path, capsys):
    out, benches = tmp_path / "out", tmp_path / "benches"
    # no --no-layout: a block alone must not start the tiler
    assert cli.main(["build", "--spec", str(SPEC), "--out", str(out), "--benches", str(benches), "lna"]) == 0
    assert (out / "lna.spice").read_text() == netlist.render(DESIGN, DESIGN.cell("lna"))
    assert (benches / "offchip.spice").read_text() == netlist.offchip(DESIGN, DESIGN.block)
    assert "iref=200u" in netlist.offchip(DESIGN, DESIGN.block) and "iref=100u" in netlist.offchip(DESIGN)
    assert not list(out.glob("*.gds"))
    assert f"wrote {benches / 'offchip.spice'}" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Second route: the netlisted passives in ngspice at tt
# ------------------------------------------------------------------------------

PASSIVES = ("rf", "rd", "cp", "cm")


def test_passives_simulate_to_the_spec(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")), "the kit is missing"
    devices = _lines()
    sizes = {key: devices["X" + key.upper()][2] for key in PASSIVES}
    resistors = [key for key in PASSIVES if key.startswith("r")]
    capacitors = [key for key in PASSIVES if key.startswith("c")]
    res, _ = ngspice.library("ihp-sg13g2", "cornerRES")
    cap, _ = ngspice.library("ihp-sg13g2", "cornerCAP")

    # each passive as netlisted, alone on its own source
    deck = ["* netlisted passives of lna", f'.lib "{res}" res_typ', f'.lib "{cap}" cap_typ', ".temp 27"]
    for key in resistors:
        deck += [f"v{key} {key} 0 0.1", f"x{key} {key} 0 0 rppd w={sizes[key]['w']} l={sizes[key]['l']} b=0"]
    for key in capacitors:
        deck += [f"v{key} {key} 0 dc 0 ac 1", f"x{key} {key} 0 cap_cmim w={sizes[key]['w']} l={sizes[key]['l']}"]
    deck += [".control", "set wr_vecnames", "set wr_singlescale", "op"]
    deck += [f"let r_{key} = -0.1 / i(v{key})" for key in resistors]
    deck += ["wrdata op.txt " + " ".join(f"r_{key}" for key in resistors), "ac lin 1 1g 1g"]
    deck += [f"let c_{key} = imag(-i(v{key})) / (2 * pi * 1e9)" for key in capacitors]
    deck += ["wrdata ac.txt " + " ".join(f"c_{key}" for key in capacitors), ".endc", ".end"]

    folder = ngspice.prepare(tmp_path / "passives", "ihp-sg13g2")
    ngspice.run(folder, "deck.spice", "\n".join(deck) + "\n")
    simulated = ngspice.read_table(folder / "op.txt", [f"r_{key}" for key in resistors])
    simulated.update(ngspice.read_table(folder / "ac.txt", [f"c_{key}" for key in capacitors]))
    cell = DESIGN.cell("lna_ssf")
    for key in resistors:
        assert simulated[f"r_{key}"][0] == pytest.approx(cell[key]["resistance"], rel=0.01), key
    for key in capacitors:
        assert simulated[f"c_{key}"][0] == pytest.approx(cell[key]["capacitance"], rel=0.01, abs=0), key


def test_a_string_of_segments_simulates_to_the_spec(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    devices = _lines()
    segments = sorted(name for name in devices if re.fullmatch(r"XR3_\d+", name))
    assert len(segments) > 1
    res, _ = ngspice.library("ihp-sg13g2", "cornerRES")
    deck = ["* the string xr3 of lna_ssf as netlisted", f'.lib "{res}" res_typ', ".temp 27", "v1 a 0 0.1"]
    for index, name in enumerate(segments):
        first = "a" if index == 0 else f"n{index}"
        second = "0" if index == len(segments) - 1 else f"n{index + 1}"
        params = devices[name][2]
        deck.append(f"x{index} {first} {second} 0 rppd w={params['w']} l={params['l']} b=0")
    deck += [".control", "set wr_vecnames", "set wr_singlescale", "op", "let r = -0.1 / i(v1)",
             "wrdata op.txt r", ".endc", ".end"]
    folder = ngspice.prepare(tmp_path / "string", "ihp-sg13g2")
    ngspice.run(folder, "deck.spice", "\n".join(deck) + "\n")
    simulated = ngspice.read_table(folder / "op.txt", ["r"])["r"][0]
    assert simulated == pytest.approx(DESIGN.cell("lna_ssf")["r3"]["resistance"], rel=0.01)


def test_written_files_match_render(tmp_path):
    folder = tmp_path / "cells"
    paths = netlist.write(DESIGN, folder)
    expected = [folder / f"{cell.name}.spice" for cell in DESIGN.cells if cell not in DESIGN.candidates()]
    expected += [tmp_path / "candidates" / f"{cell.name}.spice" for cell in DESIGN.candidates()]
    planned = netlist.device_cells(DESIGN)
    devices = [folder / f"{plan.name}.spice" for plan in planned]
    assert sorted(paths) == sorted(expected + devices + [folder / "lna.spice", folder / netlist.MANIFEST])
    for path in expected:
        assert path.read_text() == netlist.render(DESIGN, DESIGN.cell(path.stem))
    for path, plan in zip(devices, planned):
        assert path.read_text() == netlist.render_plan(DESIGN, plan)
    assert (folder / "lna.spice").read_text() == netlist.render(DESIGN, DESIGN.block)
    manifest = json.loads((folder / netlist.MANIFEST).read_text())
    assert [plan["name"] for plan in manifest["cells"]] == ["lna_m1", "lna_cm", "lna_rf"] + [plan.name for plan in planned]


@pytest.mark.parametrize("edit, message", [
    (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "nokit"),
    (("fingers        = 40", "fingers        = 0"), "fingers = 0"),
    (('finger_width   = "5u"', 'finger_width   = "5q"'), "SPICE suffix"),
    (("segments       = 2", "segments       = 2\nbends          = 1"), "unknown key 'bends'"),
    (('rf   = { resistance = "721",', 'rf   = { resistance = "721r",'), "SPICE suffix"),
    (("m4   = { fingers = 25", "m9   = { fingers = 25"), "unknown instance 'm9'"),
])
def test_garbled_spec_writes_nothing(tmp_path, capsys, edit, message):
    text = SPEC.read_text()
    assert edit[0] in text
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace(edit[0], edit[1]))
    out, benches = tmp_path / "out", tmp_path / "benches"
    assert cli.main(["build", "--spec", str(bad), "--out", str(out), "--benches", str(benches)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists() and not benches.exists()


def test_unknown_cell_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", "--spec", str(SPEC), "--out", str(out), "lna_nothing"]) == 1
    assert "no cell named 'lna_nothing'" in capsys.readouterr().err
    assert not out.exists()



# ------------------------------------------------------------------------------
# Candidates of the block
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", DESIGN.candidates(), ids=lambda cell: cell.name)
def test_probes_name_every_transistor(cell):
    lines = netlist.probes(DESIGN, cell).splitlines()
    assert lines[0].startswith("*")
    named = {word for line in lines[1:] for word in line.split()[4:-1]}
    _, _, devices = _parse(netlist.render(DESIGN, cell))
    transistors = {device[0].lower() for device in devices if device[2].startswith("sg13_lv_")}
    assert named == transistors


def test_block_option_writes_another_candidate(tmp_path):
    out, benches = tmp_path / "cells", tmp_path / "benches"
    assert cli.main(["build", "--spec", str(SPEC), "--out", str(out), "--benches", str(benches),
                     "--no-layout", "--block", "lna_pushpull"]) == 0
    assert (out / "lna.spice").read_text() == netlist.render(DESIGN, DESIGN.cell("lna_pushpull"))
    assert "xm3p" in (benches / "probes.spice").read_text()


def test_block_option_refuses_a_central_cell(tmp_path, capsys):
    out = tmp_path / "cells"
    assert cli.main(["build", "--spec", str(SPEC), "--out", str(out), "--no-layout", "--block", "lna_m1"]) == 1
    assert "not a candidate" in capsys.readouterr().err
    assert not out.exists()


def test_each_tiler_run_has_its_own_temp_folder(tmp_path, monkeypatch):
    seen = []

    def tiler(command, env):
        seen.append(env["TMPDIR"])
        assert pathlib.Path(env["TMPDIR"]).is_dir()
        out = pathlib.Path(next(word for word in command if word.startswith("out="))[4:])
        for name in next(word for word in command if word.startswith("cells="))[6:].split(","):
            (out / f"{name}.gds").write_bytes(b"")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(cli.subprocess, "run", tiler)
    monkeypatch.setattr(cli.shutil, "which", lambda name: f"/usr/bin/{name}")
    for _ in range(2):
        assert cli.main(["build", "--spec", str(SPEC), "--out", str(tmp_path / "cells"),
                         "--benches", str(tmp_path / "benches")]) == 0
    assert len(set(seen)) == 2 and all(not pathlib.Path(folder).exists() for folder in seen)


# ------------------------------------------------------------------------------
# Held core
# ------------------------------------------------------------------------------

def _candidate(name):
    _, _, devices = _parse(netlist.render(DESIGN, DESIGN.cell(name)))
    return {name: (" ".join(nodes), model) for name, (nodes, model, _) in _merged(devices).items()}


@pytest.mark.parametrize("name", ["lna_ssf_held", "lna_pushpull_held"])
def test_held_core_feedback_is_dc_blocked(name):
    devices = _candidate(name)
    assert devices["XRF"] == ("x xf VSS", "rppd")
    assert devices["XCF"] == ("RFIN xf", "cap_cmim")
    assert devices["XRG"] == ("RFIN IREF VSS", "rppd")


@pytest.mark.parametrize("name", ["lna_ssf_held", "lna_pushpull_held"])
def test_held_core_pmos_gate_sits_a_drop_under_x(name):
    devices = _candidate(name)
    assert devices["XRBP"] == ("gp xg VSS", "rppd")
    assert devices["XRV0"] == ("x xg VSS", "rppd")
    assert devices["XMNS"] == ("xg IREF VSS VSS", "sg13_lv_nmos")


@pytest.mark.parametrize("name", ["lna_ssf_held", "lna_pushpull_held"])
def test_held_core_diode_takes_iref_at_the_density_of_m1(name):
    devices = _candidate(name)
    assert devices["XMND"] == ("dd IREF VSS VSS", "sg13_lv_nmos")
    assert devices["XM2D"] == ("IREF vc dd VSS", "sg13_lv_nmos")
    cell = DESIGN.cell(name)
    for key in ("finger_width", "length"):
        assert cell["mnd"][key] == pytest.approx(cell["m1"][key]), key
    for mirror in ("mns", "mn2", "m4"):
        assert cell[mirror]["length"] == pytest.approx(cell["mnd"]["length"]), mirror


def test_held_core_has_no_pb_and_a_resistor_fed_replica():
    for name in ("lna_ssf_held", "lna_pushpull_held"):
        nodes = {node for line, _ in _candidate(name).values() for node in line.split()}
        assert "pb" not in nodes and "pl" in nodes, name
    assert _candidate("lna_pushpull_held")["XR5"] == ("g5 pl VSS", "rppd")
    assert _candidate("lna_pushpull")["XR5"] == ("g5 pb VSS", "rppd")
    assert _candidate("lna_ssf_held")["XRPR"] == ("VDD b3 VSS", "rppd")
