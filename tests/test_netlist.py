# ==============================================================================
# test_netlist.py   netlister ports, sizes and refusals
# ==============================================================================

import pytest

from conftest import SPEC
from copse import cli, netlist, units
from copse import spec as specs

DESIGN = specs.load(SPEC)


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


@pytest.mark.parametrize("cell", DESIGN.cells, ids=lambda cell: cell.name)
def test_ports_and_no_multiplier(cell):
    name, ports, devices = _parse(netlist.render(DESIGN, cell))
    assert name == cell.name
    assert tuple(ports) == netlist.PORTS[cell.kind]
    assert devices
    for device in devices:
        assert "m" not in device[3], f"{device[0]} carries m="


def test_nmos_array_sizes():
    cell = DESIGN.cell("lna_m1")
    _, _, devices = _parse(netlist.render(DESIGN, cell))
    main = [device for device in devices if device[1][1] == "G"]
    dummies = [device for device in devices if device[1][1] != "G"]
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
    assert len(devices) == cell["segments"]
    node = "A"
    for _, nodes, model, params in devices:
        assert model == "rppd" and params["b"] == "0" and nodes[2] == "VSS"
        assert nodes[0] == node
        node = nodes[1]
        assert units.parse(params["w"]) == pytest.approx(cell["width"])
        assert units.parse(params["l"]) == pytest.approx(cell["length"])
    assert node == "B"


def test_written_files_match_render(tmp_path):
    paths = netlist.write(DESIGN, tmp_path)
    assert sorted(path.name for path in paths) == sorted(f"{cell.name}.spice" for cell in DESIGN.cells)
    for cell in DESIGN.cells:
        assert (tmp_path / f"{cell.name}.spice").read_text() == netlist.render(DESIGN, cell)


@pytest.mark.parametrize("edit, message", [
    (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "nokit"),
    (("fingers        = 40", "fingers        = 0"), "fingers = 0"),
    (('finger_width   = "5u"', 'finger_width   = "5q"'), "SPICE suffix"),
    (("segments       = 2", "segments       = 2\nbends          = 1"), "unknown key 'bends'"),
])
def test_garbled_spec_writes_nothing(tmp_path, capsys, edit, message):
    text = SPEC.read_text()
    assert edit[0] in text
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace(edit[0], edit[1]))
    out = tmp_path / "out"
    assert cli.main(["build", "--spec", str(bad), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_unknown_cell_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", "--spec", str(SPEC), "--out", str(out), "lna_nothing"]) == 1
    assert "no cell named 'lna_nothing'" in capsys.readouterr().err
    assert not out.exists()

