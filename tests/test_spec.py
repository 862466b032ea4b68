# ==============================================================================
# test_spec.py   spec loader: limits, garbled and missing input
# ==============================================================================

import copy
import tomllib

import pytest

from conftest import CASES, SPEC
from copse import spec as specs

with open(CASES / "spec_cases.toml", "rb") as handle:
    EDITS = tomllib.load(handle)["case"]

with open(SPEC, "rb") as handle:
    SHIPPED = tomllib.load(handle)


def _edited(case):
    data = copy.deepcopy(SHIPPED)
    place = case["place"]
    if place == "kit":
        table = data
    elif place.startswith("cell "):
        name = place.split(" ", 1)[1]
        table = next(cell for cell in data["cell"] if cell["name"] == name)
    else:
        table = data[place]
    if case.get("remove"):
        del table[case["key"]]
    elif "set" in case:
        table.update(case["set"])
    else:
        table[case["key"]] = case["value"]
    return data


def _name(case):
    edit = case.get("set") or {case["key"]: case.get("value", "<removed>")}
    return f"{case['place']}." + ",".join(f"{key}={value}" for key, value in edit.items())


def test_shipped_spec_loads():
    design = specs.load(SPEC)
    assert design.kit == "ihp-sg13g2"
    assert [cell.name for cell in design.cells] == ["lna_m1", "lna_cm", "lna_rf", "lna_ssf", "lna_pushpull",
                                                     "lna_ssf_tracking", "lna_classa", "lna_ssf_held",
                                                     "lna_pushpull_held", "lna_ssf_first_best",
                                                     "lna_ssf_held_best", "lna_pushpull_held_best",
                                                     "lna_ssf_held_wide_best", "lna_ssf_held_damped"]
    assert design.block.name == "lna_ssf_held_damped"
    assert design.sections["band"]["start"] == pytest.approx(0.8e9)
    assert design.cell("lna_m1")["finger_width"] == pytest.approx(5e-6)
    assert design.cell("lna")["m1"]["length"] == pytest.approx(0.165e-6)
    assert sorted(design.cell("lna").values) == sorted(specs.instances("current_reuse_ssf_resistor_fed", "held"))
    assert sorted(design.cell("lna_ssf").values) == sorted(specs.instances("current_reuse_ssf", "first"))
    assert sorted(design.cell("lna_ssf_held").values) == sorted(specs.instances("current_reuse_ssf_resistor_fed", "held"))


@pytest.mark.parametrize("case", EDITS, ids=_name)
def test_edit(case):
    data = _edited(case)
    if case["error"]:
        with pytest.raises(specs.SpecError, match=case["error"].replace("(", r"\(").replace(")", r"\)")):
            specs.check(data, "edited")
    else:
        specs.check(data, "edited")


def test_missing_file_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="cannot read"):
        specs.load(tmp_path / "absent.toml")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('kit = "ihp-sg13g2"\n[band\nstart = "0.8g"\n')
    with pytest.raises(specs.SpecError, match="not TOML"):
        specs.load(path)


def test_every_fault_is_reported_at_once():
    data = copy.deepcopy(SHIPPED)
    data["kit"] = "nokit"
    data["cell"][0]["fingers"] = 0
    with pytest.raises(specs.SpecError) as raised:
        specs.check(data, "edited")
    assert "nokit" in str(raised.value) and "fingers = 0" in str(raised.value)
