# ==============================================================================
# test_study.py   noise contributions and the IIP3 split of the study
# ==============================================================================

import math

import numpy as np
import pytest

import benchrun
from conftest import CASES, SPEC
from copse import netlist, spec as specs
from copse.measure import MeasureError, contributions, post, twotone

# written by benches/contributions.sp at ss_hot through signoff sim, at 1.4 GHz
SUMMARY = CASES / "contributions_ss_hot.txt"
LOSS    = 10 ** 0.6


# ------------------------------------------------------------------------------
# Noise contributions
# ------------------------------------------------------------------------------

def test_summary_adds_up_and_names_instances():
    frequency, total, shares = contributions.read(SUMMARY)
    assert frequency == pytest.approx(1.4e9)
    assert {"rs", "rla", "xm1", "xmp", "xrf", "xc3"} <= set(shares)
    assert sum(value ** 2 for value in shares.values()) == pytest.approx(total ** 2, rel=1e-6)


def test_parts_are_largest_first_and_give_the_spot_figure():
    _, _, shares = contributions.read(SUMMARY)
    parts = contributions.factors(shares, 85.0)
    values = list(parts.values())
    assert values == sorted(values, reverse=True)
    assert "rs" not in parts
    # the noise bench read 3.715 dB at 1.4 GHz at ss_hot in the same run
    assert contributions.noise_figure(parts) == pytest.approx(3.715, abs=0.01)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_largest_part_in_either_order(order):
    shares = {"rs": 1.0, order[0]: 0.5, order[1]: 0.25}
    parts = contributions.factors(shares, 16.85)
    assert list(parts) == list(order)
    assert parts[order[0]] == pytest.approx(0.25, rel=1e-9)


def test_source_referred_to_290_kelvin():
    parts = contributions.factors({"rs": 1.0, "xa": 1.0}, 85.0)
    assert parts["xa"] == pytest.approx(358.15 / 290, rel=1e-9)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(MeasureError, match="no noise summary"):
        contributions.read(tmp_path / "contributions_0.txt")


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "contributions_0.txt"
    path.write_text(SUMMARY.read_text().replace("onoise_rla = ", "onoise_rla = x", 1))
    with pytest.raises(MeasureError, match="not 'name = number'"):
        contributions.read(path)


def test_summary_missing_an_element_fails(tmp_path):
    path = tmp_path / "contributions_0.txt"
    lines = [line for line in SUMMARY.read_text().splitlines() if not line.startswith("onoise_rla")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="do not add up"):
        contributions.read(path)


def test_summary_without_the_source_fails(tmp_path):
    path = tmp_path / "contributions_0.txt"
    path.write_text(SUMMARY.read_text().replace("onoise_rs =", "onoise_rz =", 1))
    with pytest.raises(MeasureError, match="no source resistor"):
        contributions.read(path)


def test_pad_through_the_contributions_bench(tmp_path):
    design = specs.load(SPEC)
    design.sections["offchip"].update(la=1e-15, pad=0.0, dc_block=1e-6)
    folder = benchrun.run(tmp_path, "contributions", CASES / "pad6db.spice", netlist.offchip(design),
                          temperature=85.0)
    figures, lines = post.contributions(folder, 85.0)
    hand = 10 * math.log10(1 + (LOSS - 1) * 358.15 / 290)
    assert len(lines) == 3
    assert list(figures.values()) == pytest.approx([hand] * 3, abs=0.02)


# ------------------------------------------------------------------------------
# IIP3 split
# ------------------------------------------------------------------------------

def test_stage_intercept_by_hand():
    # two equal stages referred to the input give 3 dB less than either
    assert twotone.stage_intercept(-10 - 10 * math.log10(2), -10.0) == pytest.approx(-10.0, abs=1e-9)
    assert twotone.stage_intercept(-5.0, -10.0) is None


def _split(folder, index, f1, core, stage):
    """A core x = a1 v + a3 v^3 and a linear stage of gain stage after it."""
    f2 = f1 + 0.1e9
    time = 40e-9 + np.arange(2502) * 4e-12
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-40 / 10))
    drive = amplitude * (np.cos(2 * math.pi * f1 * time) + np.cos(2 * math.pi * f2 * time))
    inner = 10 * drive + core * drive ** 3
    outer = stage * inner
    constant = np.ones_like(time)
    columns = {"time": time, "v(p2)": outer, "v(xdut.x)": inner, "f1": f1 * constant,
               "f2": f2 * constant, "pav": -40 * constant, "span": 10e-9 * constant}
    rows = np.column_stack(list(columns.values()))
    text = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / f"split_{index}.txt").write_text("\n".join(text) + "\n")


@pytest.mark.parametrize("order", [(-2000.0, -8000.0), (-8000.0, -2000.0)])
def test_split_of_a_linear_stage(tmp_path, order):
    for index, (f1, core) in enumerate(zip((0.9e9, 1.8e9), order)):
        _split(tmp_path, index, f1, core, 0.5)
    figures, lines = post.split(tmp_path)
    worst = 10 * math.log10(4 * 10 / (3 * 8000.0) / 100 / 1e-3)
    assert figures["iip3_min_dbm"] == pytest.approx(worst, abs=0.2)
    assert figures["iip3_core_min_dbm"] == pytest.approx(figures["iip3_min_dbm"], abs=1e-6)
    assert all("cancels" in line or "stages after" in line for line in lines)


def test_split_refuses_a_record_without_the_core_output(tmp_path):
    _split(tmp_path, 0, 0.9e9, -2000.0, 0.5)
    path = tmp_path / "split_0.txt"
    path.write_text(path.read_text().replace("v(xdut.x)", "v(xdut.y)", 1))
    with pytest.raises(MeasureError, match="lacks v\\(xdut.x\\)"):
        post.split(tmp_path)
