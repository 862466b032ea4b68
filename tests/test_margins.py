# ==============================================================================
# test_margins.py   saturation margins and their limits
# ==============================================================================

import pytest

from copse.measure import MeasureError, margins, records
from conftest import CASES

# margins_op.txt and margins_tran.txt were written by benches/margins.sp at tt
# through signoff sim, and the transient record cut to its first rows
OPERATING = CASES / "margins_op.txt"


def _margin(device, peak):
    """A device whose least margin along a flat record is peak."""
    return margins.margin(device, 0.5, 0.2, [0.5, 0.3 + peak], [0.2, 0.3])


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, peak, saturated, met", [
    ("xm2", -0.001, False, False),
    ("xm2",  0.001, True,  True),
    ("xm4",  0.099, True,  False),
    ("xm4",  0.101, True,  True),
])
def test_margin_just_past_its_limit(device, peak, saturated, met):
    item = _margin(device, peak)
    assert item.peak == pytest.approx(peak, abs=1e-12)
    assert (item.saturated, item.met) == (saturated, met)


def test_verdicts_are_plain():
    assert _margin("xm2", -0.001).verdict == "out of saturation"
    assert _margin("xm4", 0.099).verdict == "under its 0.1 V limit"
    assert _margin("xm4", 0.101).verdict == "saturated"


@pytest.mark.parametrize("order", [(0.05, 0.02), (0.02, 0.05)])
def test_least_margin_is_picked(order):
    items = [_margin(device, peak) for device, peak in zip(("xm1", "xm2"), order)]
    assert margins.least(items).peak == pytest.approx(0.02, abs=1e-12)


def test_peak_uses_the_saturation_voltage_along_the_record():
    item = margins.margin("xm4", 0.36, 0.20, [0.36, 0.30, 0.42], [0.20, 0.23, 0.17])
    assert (item.dc, item.deviation, item.peak) == pytest.approx((0.16, 0.06, 0.07), abs=1e-12)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_tt_record_against_a_hand_calculation():
    found = margins.evaluate(OPERATING, CASES / "margins_tran.txt")
    assert set(found.devices) == set(margins.DEVICES) and found.power == -35
    assert found.devices["xmp"].dc == pytest.approx(0.53438824581 - 0.21613120730, abs=1e-9)


def test_tt_vds_agrees_with_the_node_voltages():
    point = records.read(OPERATING, ["vdd", "x", "d1", "out", "xmp_vds", "xm2_vds", "xm4_vds"])
    assert point["xmp_vds"][0] == pytest.approx(point["vdd"][0] - point["x"][0], abs=1e-3)
    assert point["xm2_vds"][0] == pytest.approx(point["x"][0] - point["d1"][0], abs=1e-3)
    assert point["xm4_vds"][0] == pytest.approx(point["out"][0], abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("margins_absent.txt", "ngspice wrote no table"),
    ("margins_tran_empty.txt", "the table holds no rows"),
    ("margins_tran_garbled.txt", r"margins_tran_garbled.txt:4: not a row of numbers"),
    ("margins_tran_no_xm4.txt", "the table lacks xm4_vds, xm4_vdss"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        margins.evaluate(OPERATING, CASES / name)


# ------------------------------------------------------------------------------
# Lists of transistors from copse build
# ------------------------------------------------------------------------------

def test_devices_from_the_lists(tmp_path):
    path = tmp_path / "probes.spice"
    path.write_text("* transistors\nset nmos = ( xm1 xm4 )\nset pmos = ( xmp )\n")
    assert margins.devices(path) == ("xm1", "xm4", "xmp")


@pytest.mark.parametrize("text", ["set nmos = ( xm1 xm4\nset pmos = ( xmp )\n",
                                  "set nmos = ( xm1 )\n",
                                  ""])
def test_garbled_lists_fail(tmp_path, text):
    path = tmp_path / "probes.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        margins.devices(path)


def test_missing_lists_fail(tmp_path):
    with pytest.raises(MeasureError, match="run copse build"):
        margins.devices(tmp_path / "probes.spice")
