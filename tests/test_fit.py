# ==============================================================================
# test_fit.py   series-L shunt-C fit: second simulation, grid, symmetries, S11
# ==============================================================================

import dataclasses
import math
import os
import re
import shutil

import jinja2
import numpy as np
import pytest

from conftest import CASES, ROOT
from copse import bound, cli, fit, ngspice, pulse as pulses

RS = 50.0
CPAD = 100e-15
DOUBLET = pulses.Doublet(0.1592e-9)
BAND = (2 * math.pi * 0.8e9, 2 * math.pi * 2.8e9)

# a device near the SG13G2 table at 3 mW and rho 0.07, at 290 K
DEVICE = bound.Device(gm=29.5e-3, gd0=30.5e-3, cgs=52.8e-15, cin=358.7e-15, gamma=0.8, delta=0.95, c=0.45)


@pytest.fixture(scope="module")
def fitted():
    return fit.optimise(DOUBLET, DEVICE, RS, BAND, CPAD)


# ------------------------------------------------------------------------------
# Eq. (38) and (39) as derived
# ------------------------------------------------------------------------------

def test_noise_factor_is_the_corrected_eq_38_and_39():
    # the device is at 290 K, so no temperature ratio enters
    omega = 2 * math.pi * np.array([0.8e9, 1.7e9, 2.8e9])
    la, cb = 18e-9, 460e-15
    device = DEVICE
    root = math.sqrt(device.delta / (5 * device.gamma))
    # eq. (38) without its spurious gm, eq. (39) with gd0 and the classical sign
    first = device.delta / (5 * RS * device.gd0) * (1 - device.c ** 2) * (omega * device.cgs) ** 2 \
        * (RS ** 2 + (omega * la) ** 2)
    shunt = cb - device.cgs * device.alpha * device.c * root
    second = device.gamma * device.gd0 / (device.gm ** 2 * RS) * (
        (RS * omega * shunt) ** 2 + (1 - omega ** 2 * la * shunt) ** 2)
    assert fit.noise_factor(device, omega, RS, la, cb) == pytest.approx(1 + first + second, rel=1e-9)


# ------------------------------------------------------------------------------
# Second simulation: Fig. 1(b) in ngspice
# ------------------------------------------------------------------------------

def _figure_1b(tmp_path, device, la, cb):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")), "the kit is missing"
    template = jinja2.Template((CASES / "fig1b.spice.j2").read_text(), undefined=jinja2.StrictUndefined)
    root = math.sqrt(device.delta / (5 * device.gamma))
    deck = template.render(rs=RS, la=la, cb=cb, gm=device.gm, rd=1 / (device.gamma * device.gd0),
                           ck=device.cgs * device.alpha * device.c * root / device.gm,
                           ru=device.delta * (1 - device.c ** 2) / (5 * device.gd0), cgs=device.cgs,
                           points=1200, start="10meg", stop="12g")
    folder = ngspice.prepare(tmp_path / "fig1b", "ihp-sg13g2")
    ngspice.run(folder, "deck.spice", deck)
    table = ngspice.read_table(folder / "factor.txt", ["frequency", "factor"])
    omega = 2 * math.pi * table["frequency"]
    return omega, table["factor"]


def _mfb(omega, factor, band=None):
    if band is not None:
        keep = (omega >= band[0]) & (omega <= band[1])
        omega, factor = omega[keep], factor[keep]
    return 10 * math.log10(1 / pulses.weighted(DOUBLET, omega, 1 / factor))


@pytest.mark.parametrize("where", ["fitted", "away"])
def test_figure_1b_agrees_with_eq_36(where, fitted, tmp_path):
    la, cb = (fitted.la, fitted.cb) if where == "fitted" else (1.5 * fitted.la, 1.3 * fitted.cb)
    omega, factor = _figure_1b(tmp_path, DEVICE, la, cb)
    print(f"{where}: La {la * 1e9:.3f} nH, Cb {cb * 1e15:.1f} fF; NF by ngspice {_mfb(omega, factor):.4f} dB, "
          f"by eq. (36) {fit.noise_figure(DOUBLET, DEVICE, RS, la, cb):.4f} dB; in the band "
          f"{_mfb(omega, factor, BAND):.4f} and {fit.noise_figure(DOUBLET, DEVICE, RS, la, cb, BAND):.4f} dB")
    assert factor == pytest.approx(fit.noise_factor(DEVICE, omega, RS, la, cb), rel=1e-3)
    assert _mfb(omega, factor) == pytest.approx(fit.noise_figure(DOUBLET, DEVICE, RS, la, cb), abs=0.1)
    assert _mfb(omega, factor, BAND) == pytest.approx(fit.noise_figure(DOUBLET, DEVICE, RS, la, cb, BAND), abs=0.1)


def test_figure_1b_tells_the_correlation_sign(tmp_path, fitted):
    la, cb = 1.5 * fitted.la, 1.3 * fitted.cb
    omega, factor = _figure_1b(tmp_path, DEVICE, la, cb)
    # the printed sign of eq. (39) is the classical one with c taken negative
    swapped = bound.noise_factor(DEVICE, omega, RS, omega * la,
                                 omega * cb + 2 * bound.correlation_susceptance(DEVICE, omega))
    assert np.max(np.abs(swapped / factor - 1)) > 0.01


# ------------------------------------------------------------------------------
# The optimiser
# ------------------------------------------------------------------------------

def test_slsqp_against_a_grid(fitted):
    least = DEVICE.cin + CPAD
    best = math.inf
    for la in np.linspace(0.5 * fitted.la, 1.5 * fitted.la, 61):
        for cb in np.linspace(least, 2.0 * least, 61):
            best = min(best, fit.noise_figure(DOUBLET, DEVICE, RS, la, cb, points=fit.SEARCH_POINTS))
    assert fitted.whole == pytest.approx(best, abs=0.02)
    assert fitted.whole <= best + 1e-3


def test_fit_is_never_under_the_bound(fitted):
    optimum, _ = bound.noise_figure(DOUBLET, DEVICE, RS)
    assert fitted.whole >= optimum


@pytest.mark.parametrize("k", [2.0, 0.5])
def test_impedance_scaling(k, fitted):
    scaled = dataclasses.replace(DEVICE, gm=DEVICE.gm / k, gd0=DEVICE.gd0 / k, cgs=DEVICE.cgs / k,
                                 cin=DEVICE.cin / k)
    assert fit.noise_figure(DOUBLET, scaled, k * RS, k * fitted.la, fitted.cb / k) == pytest.approx(
        fit.noise_figure(DOUBLET, DEVICE, RS, fitted.la, fitted.cb), abs=1e-9)


def test_cb_just_under_cin_and_cpad_is_refused():
    least = DEVICE.cin + CPAD
    with pytest.raises(fit.FitError, match="negative shunt Cm"):
        fit.evaluate(DOUBLET, DEVICE, RS, BAND, CPAD, 10e-9, least * (1 - 1e-6))
    assert fit.evaluate(DOUBLET, DEVICE, RS, BAND, CPAD, 10e-9, least * (1 + 1e-6)).cb > least


# ------------------------------------------------------------------------------
# S11 of La
# ------------------------------------------------------------------------------

OMEGA = pulses.grid(*BAND, 201)


def _resistance(la):
    return 2 * math.pi * 1.8e9 * la / 30


def test_best_s11_against_a_grid():
    la = 5e-9
    value, _, _ = fit.best_reflection(la, _resistance(la), OMEGA, RS)
    grid = min(20 * math.log10(np.max(fit.input_reflection(la, _resistance(la), 1 / r, c, OMEGA, RS)))
               for r in np.geomspace(10, 1000, 121) for c in np.geomspace(10e-15, 3e-12, 121))
    assert value <= grid + 1e-6
    assert value == pytest.approx(grid, abs=0.1)


@pytest.mark.parametrize("la, expected", [(3e-9, -15.0), (5e-9, -9.7), (12e-9, -4.2), (29.8e-9, -1.7)])
def test_best_s11_against_the_design_review(la, expected):
    value, _, _ = fit.best_reflection(la, _resistance(la), OMEGA, RS)
    assert value == pytest.approx(expected, abs=0.15)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

TABLE = CASES / "sg13_lv_nmos_tt_quick.csv"
OPTIONS = {"--net": "seriesL-shuntC", "--power": "3m", "--table": str(TABLE), "--trials": "8",
           "--spec": str(ROOT / "specs" / "uwb_rx.toml"), "--limits": str(ROOT / "signoff" / "lna.limits.toml")}


def _arguments(change=None, flags=()):
    options = dict(OPTIONS, **(change or {}))
    return ["fit"] + [f"{key}={value}" for key, value in options.items()] + list(flags)


def test_command_prints_the_network_and_its_gap(capsys):
    status = cli.main(_arguments())
    text = capsys.readouterr().out
    assert status == 0
    for pattern in (r"La \d+\.\d+ nH, Cb \d+\.\d fF, Cm = Cb - Cin - Cpad \d+\.\d fF",
                    r"NF of eq\. \(36\): \d+\.\d+ dB over the whole spectrum, \d+\.\d+ dB from 0\.8 to 2\.8 GHz",
                    r"G of eq\. \(40\)", r"gap to NF_opt of eq\. \(24\) at the same device",
                    r"best worst-band -?\d+\.\d+ dB"):
        assert re.search(pattern, text), pattern


def test_command_is_repeatable(capsys):
    cli.main(_arguments())
    first = capsys.readouterr().out
    cli.main(_arguments())
    assert capsys.readouterr().out == first


def test_paper_example_is_printed(capsys):
    assert cli.main(_arguments(flags=["--paper-example"])) == 0
    text = capsys.readouterr().out
    assert "La 29.8 nH and Cb 286 fF" in text
    assert "long-channel" in text and "measured" in text


def test_paper_example_with_both_signs_of_the_correlation(capsys):
    assert cli.main(_arguments(flags=["--paper-example"])) == 0
    fitted = dict(re.findall(r"long-channel  (classical|printed) .* fitted La [\d.]+ nH, Cb ([\d.]+) fF",
                             capsys.readouterr().out))
    assert fitted == {"classical": "329.9", "printed": "284.9"}


def test_help_names_every_option(capsys):
    with pytest.raises(SystemExit):
        cli.main(["fit", "--help"])
    text = capsys.readouterr().out
    for option in ("--net", "--pulse", "--sigma", "--rs", "--rload", "--power", "--power-span", "--rho", "--sweep", "--la",
                   "--cb", "--cpad", "--trials", "--seed", "--corner", "--device", "--tables", "--table", "--spec",
                   "--limits", "--paper-example"):
        assert option in text


@pytest.mark.parametrize("change, message", [
    ({"--net": "piC"}, "unknown network 'piC'"),
    ({"--cpad": "-1f"}, "--cpad must be zero or positive"),
    ({"--table": str(CASES / "sg13_lv_nmos_tt_no_cin.csv")}, "lacks the columns cin"),
    ({"--power": "1e2"}, "outside the table's range"),
    ({"--trials": "0"}, "--trials must be at least 1"),
    ({"--la": "10n", "--cb": "300f"}, "with --rho"),
    ({"--la": "10n", "--cb": "100f", "--rho": "0.1"}, "negative shunt Cm"),
])
def test_bad_input_stops(change, message, capsys):
    status = cli.main(_arguments(change))
    captured = capsys.readouterr()
    assert status != 0
    assert captured.err.startswith("copse fit: ")
    assert re.search(message, captured.err), captured.err


def test_missing_table_is_extracted_first(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    arguments = [word for word in _arguments({"--rho": "0.1"}) if not word.startswith("--table=")]
    status = cli.main(arguments + [f"--tables={tmp_path}"])
    text = capsys.readouterr().out
    assert status == 0
    assert text.startswith(f"copse: {tmp_path}/sg13_lv_nmos_tt.csv is missing, so copse extract")
    assert f"copse fit seriesL-shuntC: sg13_lv_nmos at tt ({tmp_path}/sg13_lv_nmos_tt.csv)" in text
    assert (tmp_path / "sg13_lv_nmos_tt.csv").is_file()


def test_failed_extraction_stops_the_fit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    arguments = [word for word in _arguments() if not word.startswith("--table=")]
    status = cli.main(arguments + [f"--tables={tmp_path / 'tables'}"])
    assert status != 0
    assert "copse fit: the extraction of sg13_lv_nmos at tt failed" in capsys.readouterr().err
    assert list((tmp_path / "tables").iterdir()) == []


@pytest.mark.parametrize("low, high, edges", [
    (0.8e9, 2.8e9, (0.8e9, 2.8e9)),
    (0.0, 20e9, (1e-6 / 0.1592e-9 / (2 * math.pi), 12 / 0.1592e-9 / (2 * math.pi))),
])
def test_in_band_figure_against_a_weighted_mean(low, high, edges, fitted):
    omega = np.linspace(2 * math.pi * edges[0], 2 * math.pi * edges[1], fit.REPORT_POINTS)
    factor = fit.noise_factor(DEVICE, omega, RS, fitted.la, fitted.cb)
    weight = (0.1592e-9 * omega) ** 4 * np.exp(-(0.1592e-9 * omega) ** 2)
    expected = 10 * math.log10(np.trapezoid(weight, omega) / np.trapezoid(weight / factor, omega))
    band = (2 * math.pi * low, 2 * math.pi * high)
    assert fit.noise_figure(DOUBLET, DEVICE, RS, fitted.la, fitted.cb, band) == pytest.approx(expected, abs=1e-6)
