# ==============================================================================
# test_mos_array.py   MOS arrays drawn by the tiler, and its refusals
# ==============================================================================

import copy

import klayout.db as kdb
import pytest

import tilerun
from copse import cells

LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "Metal3":  (30, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "pSD":     (14, 0),
    "NWell":   (31, 0),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def _mos(name, fingers, model="sg13_lv_nmos", width=2.5e-6, length=0.165e-6, style="rf"):
    ring = cells.MOS_MODELS[model]
    device = cells.Transistor("xm", fingers, width, length, "d", "g", ring, ring)
    rows = [[cells.Segment(0, count)] for count in cells.row_counts(fingers)]
    return cells.to_dict(cells.MosCell(name, model, style, [device], rows))


def _mirror(name):
    """A bias pair in one row with the diode on the right end."""
    devices = [cells.Transistor("xa", 3, 1e-6, 0.3e-6, "out", "bias", "VSS", "VSS"),
               cells.Transistor("xb", 2, 1e-6, 0.3e-6, "bias", "bias", "VSS", "VSS")]
    rows = [[cells.Segment(0, 3), cells.Segment(1, 2)]]
    return cells.to_dict(cells.MosCell(name, "sg13_lv_nmos", "bias", devices, rows))


def _small(name, width, length):
    device = cells.Transistor("xs", 1, width, length, "a", "b", "c", "VSS")
    return cells.to_dict(cells.MosCell(name, "sg13_lv_nmos", "bias", [device], [[cells.Segment(0, 1)]]))


GOOD = {
    "t40":     _mos("t40", 40),
    "t41":     _mos("t41", 41),
    "tpmos":   _mos("tpmos", 6, "sg13_lv_pmos", 5e-6, 0.13e-6),
    "tmirror": _mirror("tmirror"),
    "tfine":   _small("tfine", 0.29e-6, 0.13e-6),
    "tnarrow": _small("tnarrow", 0.15e-6, 0.13e-6),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mos")
    status, output = tilerun.run(folder, *GOOD.values())
    assert status == 0, output
    return folder


def _flat(folder, name):
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def _region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def _channels(layout, top):
    """Gate regions, one a finger, as boxes sorted by row and then by x."""
    gates = (_region(layout, top, "GatPoly") & _region(layout, top, "Activ")).merged()
    return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))


def _net_layers(layout, top):
    """Metal and poly of each labelled net by layer, traced through contacts and vias alone."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    made = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
            for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    for metal, spec in TEXTS.items():
        text = extractor.make_text_layer(layout.layer(*spec), f"{metal}_text")
        extractor.connect(made[metal], text)
    stack = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(made[lower])
        extractor.connect(made[lower], made[upper])
    extractor.connect(made["Metal3"])
    extractor.extract_netlist()
    found = {}
    for net in extractor.netlist().circuit_by_name(top.name).each_net():
        if net.name:
            layers = found.setdefault(net.name, {})
            for name in ("GatPoly", "Metal1", "Metal2", "Metal3"):
                layers[name] = layers.get(name, kdb.Region()) + extractor.shapes_of_net(net, made[name], True)
    return found


def _nets(layout, top):
    """Metal and poly of each labelled net, all layers in one region."""
    found = {}
    for net, layers in _net_layers(layout, top).items():
        found[net] = kdb.Region()
        for shapes in layers.values():
            found[net] += shapes
    return found


# ------------------------------------------------------------------------------
# Rows around the fold point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, rows", [("t40", [40]), ("t41", [21, 20])])
def test_fold_point_rows_fingers_and_ports(drawn, name, rows):
    layout, top = _flat(drawn, name)
    channels = _channels(layout, top)
    heights = sorted({box.bottom for box in channels})
    assert len(heights) == len(rows)
    per_row = [sum(1 for box in channels if box.bottom == height) for height in heights]
    assert sorted(per_row) == sorted(count + 2 for count in rows)
    assert sorted(port["name"] for port in tilerun.ports(drawn, name)) == sorted(GOOD[name]["ports"])


def test_odd_row_end_lands_on_the_drain_and_even_on_the_source(drawn):
    layout, top = _flat(drawn, "t41")
    nets = _nets(layout, top)
    metal1 = _region(layout, top, "Metal1")
    activ = _region(layout, top, "Activ")
    for row in _rows_of(layout, top):
        outer = row[-1]
        column = metal1.interacting(kdb.Region(kdb.Box(outer.right, outer.bottom, outer.right + 400, outer.top))
                                    & activ)
        net = "d" if len(row) % 2 == 1 else "VSS"
        assert not (column & nets[net]).is_empty(), f"a row of {len(row) - 2} fingers ends off {net}"


def _rows_of(layout, top):
    channels = _channels(layout, top)
    return [[box for box in channels if box.bottom == height] for height in sorted({box.bottom for box in channels})]


def test_mirror_joins_its_diode_at_the_right_end(drawn):
    assert sorted(port["name"] for port in tilerun.ports(drawn, "tmirror")) == ["VSS", "bias", "out"]
    layout, top = _flat(drawn, "tmirror")
    assert [len(row) for row in _rows_of(layout, top)] == [3 + 2 + 2 + 2]


# ------------------------------------------------------------------------------
# Wells and rings
# ------------------------------------------------------------------------------

def test_pmos_sits_in_an_nwell_with_an_ntap_ring_a_micron_wide(drawn):
    layout, top = _flat(drawn, "tpmos")
    well = _region(layout, top, "NWell")
    activ = _region(layout, top, "Activ")
    assert (activ - well).is_empty()
    ring = (activ - _region(layout, top, "pSD")).merged()
    assert ring.count() == 1
    outer = ring.bbox()
    assert ring.area() == outer.area() - outer.enlarged(-1000, -1000).area()
    ports = {port["name"]: port for port in tilerun.ports(drawn, "tpmos")}
    assert (ports["VDD"]["layer"], ports["VDD"]["side"]) == ("Metal2", "top")


def test_nmos_has_no_nwell_and_a_ptap_ring(drawn):
    layout, top = _flat(drawn, "t40")
    assert _region(layout, top, "NWell").is_empty()
    activ = _region(layout, top, "Activ")
    assert (activ & _region(layout, top, "pSD")).merged().count() == 1


@pytest.mark.parametrize("name, width, side", [("t40", 500, "top"), ("t41", 3000, "bottom")])
def test_rf_sources_on_the_ring_take_their_port_on_the_first_rows_strap(drawn, name, width, side):
    layout, top = _flat(drawn, name)
    ring = (_region(layout, top, "Activ") & _region(layout, top, "pSD")).merged()
    outer = ring.bbox()
    assert ring.area() == outer.area() - outer.enlarged(-width, -width).area()
    ports = {port["name"]: port for port in tilerun.ports(drawn, name)}
    assert (ports["VSS"]["layer"], ports["VSS"]["side"]) == ("Metal2", side)


# ------------------------------------------------------------------------------
# Gate feed of the rf style
# ------------------------------------------------------------------------------

def _gate_contact_rows(layout, top, gate):
    contacts = _region(layout, top, "Cont") & _net_layers(layout, top)[gate]["GatPoly"]
    return sorted({polygon.bbox().bottom for polygon in contacts.each()})


@pytest.mark.parametrize("name, rows", [("t40", 3), ("t41", 6), ("tpmos", 3)])
def test_rf_gate_bar_takes_three_contact_rows(drawn, name, rows):
    layout, top = _flat(drawn, name)
    assert len(_gate_contact_rows(layout, top, "g")) == rows


@pytest.mark.parametrize("name", ["t40", "t41", "tpmos"])
def test_rf_gate_feed_holds_no_metal_narrower_than_its_bar(drawn, name):
    # An opening by just under half the bar's width leaves every part of a
    # wide feed, and takes away any narrow one.
    layout, top = _flat(drawn, name)
    gate = _net_layers(layout, top)["g"]
    half = 745
    for metal in ("Metal1", "Metal2"):
        shapes = gate[metal].merged()
        assert not shapes.is_empty()
        assert (shapes - shapes.sized(-half).sized(half)).is_empty(), metal


@pytest.mark.parametrize("name", ["t40", "t41", "tpmos"])
def test_rf_gate_port_lands_through_a_via_array(drawn, name):
    # at least 30 cuts, so that they add under 0.3 ohm at Magic's 9 ohm a cut
    layout, top = _flat(drawn, name)
    gate = _net_layers(layout, top)["g"]
    landing = gate["Metal1"] & gate["Metal2"]
    assert (_region(layout, top, "Via1") & landing).count() >= 30


def test_bias_gate_keeps_its_single_contact_row(drawn):
    layout, top = _flat(drawn, "tmirror")
    assert len(_gate_contact_rows(layout, top, "bias")) == 1


# ------------------------------------------------------------------------------
# Coupling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, drain, gate", [("t41", "d", "g"), ("tpmos", "d", "g")])
def test_no_drain_metal_over_gate_metal(drawn, name, drain, gate):
    layout, top = _flat(drawn, name)
    nets = _nets(layout, top)
    assert not nets[drain].is_empty() and not nets[gate].is_empty()
    assert (nets[drain] & nets[gate]).is_empty()


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def _edited(plan, **device):
    plan = copy.deepcopy(plan)
    plan["devices"][0].update(device)
    return plan


REFUSED = {
    "finger_fine":   (_edited(GOOD["tfine"], finger_width=0.295e-6), "multiple of 10 nm"),
    "finger_narrow": (_edited(GOOD["tfine"], finger_width=0.14e-6), "under the kit's 150 nm"),
    "length_short":  (_edited(GOOD["tfine"], length=0.125e-6), "under the kit's 130 nm"),
    "fingers_none":  (dict(_edited(GOOD["tfine"], fingers=0), rows=[[{"device": 0, "fingers": 0}]]),
                      "at least 1"),
    "style":         (dict(GOOD["t40"], style="spiral"), "style 'spiral'"),
    "model":         (dict(GOOD["t40"], model="sg13_hv_nmos"), "no PCell draws"),
    "rows_short":    (dict(GOOD["t41"], rows=[[{"device": 0, "fingers": 21}], [{"device": 0, "fingers": 19}]]),
                      "draw 40 fingers of xm, which has 41"),
    "rf_diode":      (_edited(GOOD["t40"], drain="g"), "the rf style draws one device with its drain off its gate"),
    "rf_two":        (dict(GOOD["tmirror"], style="rf"), "the rf style draws one device with its drain off its gate"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_plan_writes_nothing(tmp_path, case):
    plan, message = REFUSED[case]
    status, output = tilerun.run(tmp_path, dict(plan, name=f"r_{case}"), GOOD["t40"])
    assert status == 1
    assert message in output
    assert not list(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("path", [("rows",), ("devices", 0, "length")])
def test_garbled_plan_fails_with_its_missing_key(tmp_path, path):
    plan = copy.deepcopy(GOOD["t40"])
    holder = plan
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    status, output = tilerun.run(tmp_path, plan)
    assert status == 1
    assert f"has no {path[-1]!r}" in output
    assert not list(tmp_path.glob("*.gds"))
