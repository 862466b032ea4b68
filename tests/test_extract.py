# ==============================================================================
# test_extract.py   device extraction: input, fit, checks and a quick run
# ==============================================================================

import math
import os
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from copse import cli, extract, gatenoise, units

LIMITS = ROOT / "signoff" / "lna.limits.toml"
BASE = ["extract", "--device", "sg13_lv_nmos", "--L", "0.13u", "--corners", "cornerMOSlv",
        "--limits", str(LIMITS)]


def _run(arguments, out, capsys):
    status = cli.main(arguments + ["--out", str(out)])
    return status, capsys.readouterr()


# ------------------------------------------------------------------------------
# Lengths with units
# ------------------------------------------------------------------------------

def test_one_length_three_ways():
    values = [units.parse_with_unit(text) for text in ("0.13u", "130n", "1.3e-7")]
    assert values[0] == pytest.approx(1.3e-7)
    assert values[1] == pytest.approx(values[0]) and values[2] == pytest.approx(values[0])


@pytest.mark.parametrize("text, message", [("0.13", "has no unit"), ("0.13q", "SPICE suffix"),
                                           ("", "SPICE suffix"), (0.13, "with a unit")])
def test_length_without_unit_fails(text, message):
    with pytest.raises(ValueError, match=message):
        units.parse_with_unit(text)


# ------------------------------------------------------------------------------
# Bad input stops before any run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"--device": "sg13_xx_nmos"}, "unknown device 'sg13_xx_nmos'"),
    ({"--L": "0.125u"}, "under the kit's least length 130n"),
    ({"--L": "10.005u"}, "over the model's greatest length"),
    ({"--L": "0.13"}, "has no unit"),
    ({"--L": "0.13q"}, "SPICE suffix"),
    ({"--corners": "nokit"}, "has no corner library nokit"),
    ({"--corners": "cornerMOShv"}, "characterised from cornerMOSlv, not cornerMOShv"),
    ({"--limits": str(CASES / "limits_nokit.toml")}, "the kit nokit is not under PDK_ROOT"),
    ({"--limits": str(CASES / "limits_no_corners.toml")}, r"no \[\[corner\]\] is given"),
    ({"--limits": str(CASES / "limits_garbled.toml")}, "not TOML"),
    ({"--limits": str(CASES / "absent.toml")}, "cannot read"),
    ({"--limits": str(CASES / "limits_unknown_process.toml")}, "has no section mos_xx"),
    ({"--corner": "hot"}, "no corner named 'hot'"),
    ({"--jobs": "0"}, "--jobs must be at least 1"),
    ({"--jobs": "two"}, "--jobs must be a whole number"),
    ({"--noise-set": "short-channel"}, "unknown noise set 'short-channel'"),
    ({"--bias": "0.6,x"}, "--bias"),
    ({"--cascode-ratio": "0.1"}, "leaves the cascode without a finger"),
])
def test_bad_input_stops(change, message, tmp_path, capsys):
    arguments = list(BASE)
    for key, value in change.items():
        if key in arguments:
            arguments[arguments.index(key) + 1] = value
        else:
            arguments += [key, value]
    status, captured = _run(arguments, tmp_path / "out", capsys)
    assert status != 0
    assert captured.err.startswith("copse extract: ")
    assert re.search(message, captured.err), captured.err
    assert not (tmp_path / "out").exists()


def test_unset_pdk_root_stops(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, captured = _run(BASE, tmp_path / "out", capsys)
    assert status != 0
    assert "PDK_ROOT is not set" in captured.err


def test_help_names_every_option(capsys):
    with pytest.raises(SystemExit):
        cli.main(["extract", "--help"])
    text = capsys.readouterr().out
    for option in ("--device", "--L", "--corners", "--limits", "--corner", "--finger-width", "--fingers",
                   "--cascode-ratio", "--vds", "--bias", "--noise-set", "--whole-set", "--jobs", "--out",
                   "--quick"):
        assert option in text


def test_broken_kit_leaves_no_table(tmp_path, capsys, monkeypatch):
    # a kit whose compiled models are empty files: ngspice fails, and no table is written
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    osdi.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        (osdi / name).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    out = tmp_path / "out"
    status, captured = _run(BASE + ["--quick"], out, capsys)
    assert status != 0
    assert "ngspice" in captured.err
    assert not list(out.glob("*.csv")) and not list(out.glob("*.partial"))


# ------------------------------------------------------------------------------
# Model of Section II-A
# ------------------------------------------------------------------------------

TRUE = dict(vth=0.45, saturation_voltage=1.2, k=1500.0)


def _synthetic(vds=0.6):
    vgs = np.round(np.arange(0.3, 1.21, 0.01), 6)
    current = extract.model_current(vgs, vds, **TRUE)
    slope = extract.model_transconductance(vgs, vds, **TRUE)
    return vgs, current, slope


def test_fit_recovers_the_model():
    vgs, current, slope = _synthetic()
    fit = extract.fit_model(vgs, 0.6, current, slope, vth_guess=0.40)
    assert fit.vth == pytest.approx(TRUE["vth"], abs=1e-4)
    assert fit.saturation_voltage == pytest.approx(TRUE["saturation_voltage"], rel=1e-3)
    assert fit.k == pytest.approx(TRUE["k"], rel=1e-3)
    assert fit.residual_rms < 1e-4
    assert fit.rho(0.45 + 1.2) == pytest.approx(1.0, rel=1e-3)


def test_model_is_continuous_at_vdsat():
    overdrive, saturation_voltage = 0.3, 1.2
    vdsat = overdrive * saturation_voltage / (overdrive + saturation_voltage)
    below = extract.model_current(0.75, vdsat * (1 - 1e-9), 0.45, saturation_voltage, 1500.0)
    above = extract.model_current(0.75, vdsat * (1 + 1e-9), 0.45, saturation_voltage, 1500.0)
    assert below == pytest.approx(above, rel=1e-6)


def test_fit_with_three_points_fails():
    vgs, current, slope = _synthetic()
    keep = vgs <= 0.67
    with pytest.raises(extract.ExtractError, match="four points"):
        extract.fit_model(vgs[keep], 0.6, current[keep], slope[keep], vth_guess=0.45)


def test_fit_with_four_points_runs():
    vgs, current, slope = _synthetic()
    keep = vgs <= 0.68
    assert extract.fit_model(vgs[keep], 0.6, current[keep], slope[keep], vth_guess=0.45).points == 4


@pytest.mark.parametrize("damage", ["nan", "short"])
def test_fit_with_garbled_input_fails(damage):
    vgs, current, slope = _synthetic()
    if damage == "nan":
        current = current.copy()
        current[50] = math.nan
    else:
        slope = slope[:-1]
    with pytest.raises(extract.ExtractError):
        extract.fit_model(vgs, 0.6, current, slope, vth_guess=0.40)


# ------------------------------------------------------------------------------
# Second routes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_check_just_inside_and_past_its_limit(first, passed):
    assert extract.compare("Cin", "tt", first, 1.0, 0.10).passed is passed


def test_check_sense_is_first_against_second():
    check = extract.compare("gm", "tt", 1.03, 1.0, 0.02)
    assert check.error == pytest.approx(0.03) and not check.passed
    assert extract.compare("gm", "tt", 1.0, 1.03, 0.02).error == pytest.approx(-0.03 / 1.03)


@pytest.mark.parametrize("first, second, message", [
    (math.nan, 1.0, "not finite"), (1.0, math.inf, "not finite"),
    (1.0, 0.0, "gave zero"), ("garbled", 1.0, "no number"), (None, 1.0, "no number"),
])
def test_check_with_unreadable_route_fails(first, second, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.compare("Cin", "tt", first, second, 0.10)


# ------------------------------------------------------------------------------
# Noise sets and tables
# ------------------------------------------------------------------------------

class _Setup:
    def __init__(self, noise_set, whole_set=False):
        self.noise_set, self.whole_set = noise_set, whole_set


def _table():
    return {"vgs": np.array([0.5, 0.6]), "gamma_model": np.array([1.0, 0.8]),
            "delta_model": np.array([0.6, 1.0]), "c_model": np.array([0.5, 0.45])}


def test_auto_takes_the_model_where_it_shows_gate_noise():
    table = _table()
    assert extract.choose_noise(_Setup("auto"), table, present=True).startswith("model")
    assert list(table["delta"]) == [0.6, 1.0]


def test_auto_falls_back_to_the_long_channel_set():
    table = _table()
    extract.choose_noise(_Setup("auto"), table, present=False)
    assert list(table["delta"]) == [4 / 3, 4 / 3] and list(table["c"]) == [0.394, 0.394]
    assert list(table["gamma"]) == [1.0, 0.8]


def test_whole_measured_set_replaces_gamma():
    table = _table()
    extract.choose_noise(_Setup("measured", whole_set=True), table, present=True)
    assert list(table["gamma"]) == [1.0, 1.0] and list(table["delta"]) == [4.0, 4.0]


def test_model_set_without_gate_noise_fails():
    with pytest.raises(extract.ExtractError, match="shows no induced gate noise"):
        extract.choose_noise(_Setup("model"), _table(), present=False)


def test_table_missing_a_column_writes_nothing(tmp_path):
    with pytest.raises(KeyError):
        extract.write_table(tmp_path / "device_tt.csv", {"corner": "tt"}, _table())
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Quick run with ngspice and the kit
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def quick(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")), "the kit is missing"
    out = tmp_path_factory.mktemp("extract")
    status = cli.main(BASE + ["--quick", "--jobs", "2", "--out", str(out)])
    return status, out


def test_quick_run_passes_its_second_routes(quick):
    status, out = quick
    report = (out / "sg13_lv_nmos_report.txt").read_text()
    assert status == 0, report
    assert report.count("pass  tt") == 7
    assert "FAIL" not in report


def test_quick_run_writes_a_full_table(quick):
    _, out = quick
    path = out / "sg13_lv_nmos_tt.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines[0].split(",") == list(extract.COLUMNS)
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    assert rows.shape == (9, len(extract.COLUMNS))
    column = {name: rows[:, index] for index, name in enumerate(extract.COLUMNS)}
    assert np.all(np.diff(column["rho"]) > 0)
    assert np.all(column["cin"] > column["cgs"] + column["cgsol"] + column["cgdol"])
    assert not list(out.glob("*.partial"))


def test_quick_run_decides_on_gate_noise(quick):
    _, out = quick
    report = (out / "sg13_lv_nmos_report.txt").read_text()
    assert "induced gate noise present" in report
    assert f"threshold {gatenoise.PRESENT}" in report


def test_psp_correlation_has_the_classical_sign(quick):
    # Bopt of the zero-resistance copy at 1 GHz against -w Cgg +/- w cgs alpha |c| sqrt(delta / 5 gamma):
    # the minus inside is the classical sign that copse bound takes
    _, out = quick
    header, table = extract.read_table(out / "sg13_lv_nmos_tt.csv")
    row = int(np.argmin(np.abs(table["vgs"] - 0.6)))
    width = float(header["finger_width"]) * int(header["fingers"]) * 1e6
    cgs = table["cgs"][row] * width
    whole = table["gm"][row] * width / (2 * math.pi * table["ft"][row])
    alpha = table["gm"][row] / table["gd0"][row]
    part = table["c_model"][row] * math.sqrt(table["delta_model"][row] / (5 * table["gamma_model"][row]))
    line = next(line for line in (out / "sg13_lv_nmos_tt_twoport.csv").read_text().splitlines()
                if line.startswith("zero,0.6,"))
    frequency, bopt = float(line.split(",")[3]), float(line.split(",")[7])
    omega = 2 * math.pi * frequency
    assert frequency == pytest.approx(1e9)
    assert bopt == pytest.approx(-omega * whole + omega * cgs * alpha * part, rel=0.01)
    assert abs(bopt / (-omega * whole - omega * cgs * alpha * part) - 1) > 0.05
