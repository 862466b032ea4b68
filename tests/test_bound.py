# ==============================================================================
# test_bound.py   eq. (24) against its limits, its symmetries and a second route
# ==============================================================================

import dataclasses
import math
import re
import shutil

import numpy as np
import pytest
from scipy import optimize

from conftest import CASES, ROOT
from copse import bound, cli, extract, pulse as pulses

K  = 1.380649e-23
T0 = 290.0
RS = 50.0

# a device near the SG13G2 table at 3 mW, at 290 K
DEVICE = bound.Device(gm=25e-3, gd0=26e-3, cgs=35e-15, cin=210e-15, gamma=0.79, delta=0.98, c=0.45)
# a device so wide that the crossover of eq. (25) lies inside the band
WIDE = bound.Device(gm=0.5, gd0=0.6, cgs=4e-12, cin=8e-12, gamma=0.8, delta=1.0, c=0.45)


def _db(factor):
    return 10 * math.log10(factor)


# ------------------------------------------------------------------------------
# Limits of the paper
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [1.0e9, 2.5e9])
def test_single_tone_reduces_to_eq_29(frequency):
    omega0 = 2 * math.pi * frequency
    figure, best = bound.noise_figure(pulses.Tone(omega0), DEVICE, RS)
    assert np.all(best.region == 2)
    assert figure == pytest.approx(_db(bound.single_tone(DEVICE, omega0)), abs=0.01)


def test_single_tone_at_a_hot_device_scales_with_temperature():
    hot = dataclasses.replace(DEVICE, temperature=2 * T0)
    omega0 = 2 * math.pi * 1e9
    assert bound.single_tone(hot, omega0) - 1 == pytest.approx(2 * (bound.single_tone(DEVICE, omega0) - 1))
    figure, _ = bound.noise_figure(pulses.Tone(omega0), hot, RS)
    assert figure == pytest.approx(_db(bound.single_tone(hot, omega0)), abs=0.01)


def test_brickwall_eq_24_equals_eq_32():
    wall = pulses.Brickwall(2 * math.pi * 0.8e9, 2 * math.pi * 2.8e9)
    figure, best = bound.noise_figure(wall, DEVICE, RS)
    assert np.all(best.region == 2)
    exact = bound.brickwall_exact(bound.slope(DEVICE), wall.omega1, wall.omega2)
    assert 10 ** (figure / 10) == pytest.approx(exact, rel=1e-6)


@pytest.mark.parametrize("product", [100.0, 300.0])
def test_eq_33_holds_for_large_lambda_omega1(product):
    omega1, omega2 = 2 * math.pi * 0.8e9, 2 * math.pi * 2.8e9
    slope = product / omega1
    exact = bound.brickwall_exact(slope, omega1, omega2)
    assert bound.brickwall_approximate(slope, omega1, omega2) == pytest.approx(exact, rel=0.01)


def test_eq_33_fails_near_lambda_omega1_of_one():
    omega1, omega2 = 2 * math.pi * 0.8e9, 2 * math.pi * 2.8e9
    slope = 1.0 / omega1
    exact = bound.brickwall_exact(slope, omega1, omega2)
    assert abs(bound.brickwall_approximate(slope, omega1, omega2) / exact - 1) > 0.05


# ------------------------------------------------------------------------------
# Symmetries
# ------------------------------------------------------------------------------

def test_shunt_capacitance_leaves_the_single_tone_unchanged():
    omega0 = 2 * math.pi * 1.5e9
    loaded = dataclasses.replace(DEVICE, cin=5 * DEVICE.cin)
    alone, best = bound.noise_figure(pulses.Tone(omega0), DEVICE, RS)
    more, heavier = bound.noise_figure(pulses.Tone(omega0), loaded, RS)
    assert more == pytest.approx(alone, abs=0.01)
    # the extra capacitance only changes what the network must add
    assert heavier.network == pytest.approx(best.network - best.omega * 4 * DEVICE.cin, rel=1e-9, abs=1e-15)


def test_cin_in_the_noise_terms_would_be_caught():
    # the error of the plan's first form: Cin put where eq. (11) has Cgs
    omega0 = 2 * math.pi * 1.5e9
    alone, _ = bound.noise_figure(pulses.Tone(omega0), DEVICE, RS)
    wrong, _ = bound.noise_figure(pulses.Tone(omega0), dataclasses.replace(DEVICE, cgs=DEVICE.cin), RS)
    assert wrong - alone > 0.01


@pytest.mark.parametrize("k", [2.0, 0.5])
def test_impedance_scaling(k):
    doublet = pulses.Doublet(0.1592e-9)
    scaled = dataclasses.replace(DEVICE, gm=DEVICE.gm / k, gd0=DEVICE.gd0 / k, cgs=DEVICE.cgs / k,
                                 cin=DEVICE.cin / k)
    assert bound.noise_figure(doublet, scaled, k * RS)[0] == pytest.approx(
        bound.noise_figure(doublet, DEVICE, RS)[0], abs=1e-9)


# ------------------------------------------------------------------------------
# Second route: the two-port of eq. (9) to (14) minimised numerically
# ------------------------------------------------------------------------------

def _numeric_optimum(device, omega, conductance=None):
    """F over the source admittance seen by the intrinsic device, minimised; with
    a conductance given, over the susceptance alone."""
    sid = 4 * K * device.temperature * device.gamma * device.gd0
    sig = 4 * K * device.temperature * device.delta * (omega * device.cgs) ** 2 / (5 * device.gd0)
    sgd = 1j * device.c * math.sqrt(sig * sid)

    # chain sources of the device: en = id / gm, in = -ig + j w Cgs id / gm
    b = 1j * omega * device.cgs / device.gm
    cv = sid / device.gm ** 2
    ci = sig + abs(b) ** 2 * sid - 2 * np.real(np.conj(b) * sgd)
    cvi = (-sgd + b * sid) / device.gm        # <in en*>

    def factor(parameters):
        conductance, susceptance = math.exp(parameters[0]), parameters[1]
        admittance = conductance + 1j * susceptance
        power = ci + abs(admittance) ** 2 * cv + 2 * np.real(np.conj(admittance) * cvi)
        return 1 + power / (4 * K * T0 * conductance)

    if conductance is not None:
        result = optimize.minimize_scalar(lambda value: factor((math.log(conductance), value)),
                                          bracket=(-2 * omega * device.cgs, 0.0), tol=1e-12)
        return result.fun, conductance, result.x
    start = (math.log(omega * device.cgs * 0.5), -omega * device.cgs)
    result = optimize.minimize(factor, start, method="Nelder-Mead",
                               options={"xatol": 1e-12, "fatol": 1e-15, "maxiter": 20000})
    return factor(result.x), math.exp(result.x[0]), result.x[1]


@pytest.mark.parametrize("device, frequency", [(DEVICE, 1.5e9), (WIDE, 0.9e9)])
def test_closed_form_against_a_numeric_minimum(device, frequency):
    omega = 2 * math.pi * frequency
    fmin, conductance, susceptance = _numeric_optimum(device, omega)
    best = bound.optimum(dataclasses.replace(device, cin=device.cgs), np.array([omega]), RS)
    assert _db(best.factor[0]) == pytest.approx(_db(fmin), abs=0.01)

    # the network that presents that admittance from a 50 ohm source
    xa = math.sqrt(RS / conductance - RS ** 2)
    bb = susceptance + omega * device.cgs + xa / (RS ** 2 + xa ** 2)
    assert best.xa[0] == pytest.approx(xa, rel=0.01)
    assert best.bb[0] == pytest.approx(bb, rel=0.01)
    assert best.geq[0] == pytest.approx(conductance, rel=0.01)
    assert best.beq[0] == pytest.approx(susceptance, rel=0.01)


def test_region_one_against_a_numeric_minimum():
    # above the crossover the free optimum asks for more than 1/Rs, which no
    # series-then-shunt network from Rs gives, so Xa = 0 and Geq = 1/Rs
    omega = 2 * math.pi * 2.5e9
    _, free, _ = _numeric_optimum(WIDE, omega)
    assert free > 1 / RS
    fmin, conductance, susceptance = _numeric_optimum(WIDE, omega, 1 / RS)
    best = bound.optimum(dataclasses.replace(WIDE, cin=WIDE.cgs), np.array([omega]), RS)
    assert best.region[0] == 1
    assert _db(best.factor[0]) == pytest.approx(_db(fmin), abs=0.01)
    assert best.bb[0] == pytest.approx(susceptance + omega * WIDE.cgs, rel=0.01)


def test_swapped_correlation_sign_is_caught():
    omega = 2 * math.pi * 1.5e9
    _, conductance, susceptance = _numeric_optimum(DEVICE, omega)
    best = bound.optimum(dataclasses.replace(DEVICE, cin=DEVICE.cgs), np.array([omega]), RS)
    swapped = best.bb[0] - 2 * bound.correlation_susceptance(DEVICE, omega)
    xa = math.sqrt(RS / conductance - RS ** 2)
    assert abs(swapped / (susceptance + omega * DEVICE.cgs + xa / (RS ** 2 + xa ** 2)) - 1) > 0.05


def test_classical_source_admittance():
    omega = 2 * math.pi * np.array([0.8e9, 1.6e9, 2.8e9])
    best = bound.optimum(DEVICE, omega, RS)
    root = math.sqrt(DEVICE.delta / (5 * DEVICE.gamma))
    assert best.geq == pytest.approx(DEVICE.alpha * omega * DEVICE.cgs * root * math.sqrt(1 - DEVICE.c ** 2))
    assert best.beq == pytest.approx(-omega * DEVICE.cgs * (1 - DEVICE.alpha * DEVICE.c * root))


def test_optimum_is_a_minimum_of_eq_17():
    omega = np.array([2 * math.pi * 1.5e9])
    best = bound.optimum(DEVICE, omega, RS)
    for dx, db in ((1.05, 1.0), (0.95, 1.0), (1.0, 1.05), (1.0, 0.95)):
        moved = bound.noise_factor(DEVICE, omega, RS, best.xa * dx, best.bb * db)
        assert moved[0] > best.factor[0]


# ------------------------------------------------------------------------------
# Regions of eq. (25) and (26)
# ------------------------------------------------------------------------------

def test_crossover_inside_the_band():
    crossing = bound.crossover(WIDE, RS) / 2 / math.pi
    assert 0.8e9 < crossing < 2.8e9
    omega = 2 * math.pi * np.linspace(0.8e9, 2.8e9, 2001)
    best = bound.optimum(WIDE, omega, RS)
    assert set(best.region) == {1, 2}
    assert np.all(best.xa[best.region == 1] == 0)
    assert np.all(np.abs(np.diff(best.factor)) < 1e-3)


def test_crossover_outside_the_band():
    assert bound.crossover(DEVICE, RS) / 2 / math.pi > 2.8e9
    best = bound.optimum(DEVICE, 2 * math.pi * np.linspace(0.8e9, 2.8e9, 201), RS)
    assert set(best.region) == {2}


def test_region_one_is_the_closed_form():
    omega = np.array([2 * math.pi * 2.5e9])
    best = bound.optimum(WIDE, omega, RS)
    assert best.region[0] == 1
    uncorrelated = 4 * K * T0 * WIDE.delta * (omega[0] * WIDE.cgs) ** 2 / (5 * WIDE.gd0) * (1 - WIDE.c ** 2)
    expected = 1 + (uncorrelated * RS ** 2 + 4 * K * T0 * WIDE.gamma * WIDE.gd0 / WIDE.gm ** 2) / (4 * K * T0 * RS)
    assert best.factor[0] == pytest.approx(expected)
    assert best.bb[0] == pytest.approx(bound.correlation_susceptance(WIDE, omega[0]))


# ------------------------------------------------------------------------------
# Eq. (27) from eq. (6) and (8)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rho", [0.1, 0.5, 2.0])
def test_eq_27_follows_from_eq_6_and_8(rho):
    gm, _, cgs = bound.model_forms(1e-3, 2.5, rho, 73.6e3, 0.24e-6, 0.24e-6 * 4.96e6)
    assert gm / cgs == pytest.approx(bound.omega_t_model(rho, 73.6e3, 0.24e-6))
    printed = 0.75 * 73.6e3 / 0.24e-6 * (1 + rho / 2) * rho / (1 + rho) ** 2
    assert gm / cgs == pytest.approx(4 * printed)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

TABLE = CASES / "sg13_lv_nmos_tt_quick.csv"
OPTIONS = {"--pulse": "doublet", "--sigma": "0.1592n", "--rs": "50", "--power": "3m",
           "--table": str(TABLE), "--spec": str(ROOT / "specs" / "uwb_rx.toml")}


def _arguments(change=None):
    options = dict(OPTIONS, **(change or {}))
    return ["bound"] + [f"{key}={value}" for key, value in options.items()]


def _run(arguments, capsys):
    status = cli.main(arguments)
    return status, capsys.readouterr()


def test_command_prints_both_ranges_and_the_tables(capsys):
    status, captured = _run(_arguments(), capsys)
    assert status == 0, captured.err
    text = captured.out
    assert "92.9 % of its energy" in text
    assert re.search(r"lowest NF_opt over the whole spectrum: \d+\.\d+ dB at rho", text)
    assert re.search(r"lowest NF_opt from 0\.8 to 2\.8 GHz: \d+\.\d+ dB at rho", text)
    assert text.count("\n     2.8      2 ") == 1


def test_command_at_one_rho(capsys):
    status, captured = _run(_arguments({"--rho": "0.1"}), capsys)
    assert status == 0, captured.err
    assert "at rho 0.1:" in captured.out


def test_help_names_every_option(capsys):
    with pytest.raises(SystemExit):
        cli.main(["bound", "--help"])
    text = capsys.readouterr().out
    for option in ("--pulse", "--sigma", "--f0", "--f1", "--f2", "--rs", "--power", "--corner", "--device",
                   "--tables", "--table", "--rho", "--noise-set", "--spec", "--limits"):
        assert option in text


@pytest.mark.parametrize("change, message", [
    ({"--pulse": "gaussian"}, "unknown pulse 'gaussian'"),
    ({"--sigma": "0n"}, "--sigma must be positive"),
    ({"--sigma": "-0.1592n"}, "--sigma must be positive"),
    ({"--sigma": "0.1592"}, "has no unit"),
    ({"--power": "0m"}, "--power must be positive"),
    ({"--power": "-3m"}, "--power must be positive"),
    ({"--power": "3"}, "has no unit"),
    ({"--rs": "0"}, "--rs must be positive"),
    ({"--table": str(CASES / "absent.csv")}, "cannot read the table"),
    ({"--table": str(CASES / "sg13_lv_nmos_tt_garbled.csv")}, "not a row of numbers"),
    ({"--table": str(CASES / "sg13_lv_nmos_tt_no_cin.csv")}, "lacks the columns cin"),
    ({"--table": str(CASES / "limits_nokit.toml")}, "not 'key = value'"),
    ({"--power": "1e2"}, "outside the table's range"),
    ({"--power": "1u"}, "outside the table's range"),
    ({"--noise-set": "short-channel"}, "unknown noise set"),
])
def test_bad_input_stops(change, message, capsys):
    status, captured = _run(_arguments(change), capsys)
    assert status != 0
    assert captured.err.startswith("copse bound: ")
    assert re.search(message, captured.err), captured.err


# The quick table's rows with rho > 0 run from 0.03446 to 0.4516.
@pytest.mark.parametrize("rho", ["5", "0.001"])
def test_rho_outside_the_table_names_its_range(rho, capsys):
    status, captured = _run(_arguments({"--rho": rho}), capsys)
    assert status != 0
    assert f"rho {float(rho)} lies outside the table's 0.03446 to 0.4516" in captured.err, captured.err


@pytest.mark.parametrize("kind, texts, name", [
    ("doublet", {"sigma": "0.1592n"}, "doublet"),
    ("tone", {"f0": "1.5g"}, "tone"),
    ("brickwall", {"f1": "0.8g", "f2": "2.8g"}, "brickwall"),
])
def test_pulse_from_plain_values(kind, texts, name):
    assert bound.make_pulse(kind, **texts).name == name


def test_brickwall_with_its_edges_swapped_stops():
    with pytest.raises(bound.BoundError, match="omega1 under omega2"):
        bound.make_pulse("brickwall", f1="2.8g", f2="0.8g")


def _table_from_zero():
    header, table = extract.read_table(TABLE)
    table = {name: values[2:].copy() for name, values in table.items()}
    table["rho"][0] = 0.0
    return header, table


@pytest.mark.parametrize("rho, kept", [(0.01, False), (0.11, True), (0.46, False)])
def test_a_row_at_rho_zero_is_not_part_of_the_table(rho, kept):
    header, table = _table_from_zero()
    assert table["rho"][:2].tolist() == [0.0, pytest.approx(0.1039906)]
    if kept:
        assert bound.devices(header, table, 3e-3, rho)[0].rho == pytest.approx(rho)
    else:
        with pytest.raises(bound.BoundError, match="outside the table's 0.104 to 0.4516"):
            bound.devices(header, table, 3e-3, rho)


@pytest.mark.parametrize("low, high, edges", [
    (0.8e9, 2.8e9, (0.8e9, 2.8e9)),
    (0.0, 20e9, (1e-6 / 0.1592e-9 / (2 * math.pi), 12 / 0.1592e-9 / (2 * math.pi))),
])
def test_band_edges_against_a_weighted_mean(low, high, edges):
    pulse = pulses.Doublet(0.1592e-9)
    omega = np.linspace(2 * math.pi * edges[0], 2 * math.pi * edges[1], 20001)
    figure, best = bound.noise_figure(pulse, DEVICE, RS, (2 * math.pi * low, 2 * math.pi * high))
    factor = bound.optimum(DEVICE, omega, RS).factor
    weight = (0.1592e-9 * omega) ** 4 * np.exp(-(0.1592e-9 * omega) ** 2)
    expected = 10 * math.log10(np.trapezoid(weight, omega) / np.trapezoid(weight / factor, omega))
    assert best.omega[[0, -1]] == pytest.approx(omega[[0, -1]], rel=1e-12)
    assert figure == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------------
# Extraction on demand
# ------------------------------------------------------------------------------

def _without_table(tmp_path):
    arguments = [word for word in _arguments() if not word.startswith("--table=")]
    return arguments + [f"--tables={tmp_path}", f"--limits={ROOT / 'signoff' / 'lna.limits.toml'}"]


def test_missing_table_is_extracted_first(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    status, captured = _run(_without_table(tmp_path), capsys)
    assert status == 0, captured.err
    first, second = captured.out.splitlines()[:2]
    assert first == (f"copse: {tmp_path}/sg13_lv_nmos_tt.csv is missing, so copse extract --device sg13_lv_nmos "
                     f"--L 0.13u --corners cornerMOSlv --corner tt runs first")
    assert second.startswith(f"copse bound: sg13_lv_nmos at tt ({tmp_path}/sg13_lv_nmos_tt.csv)")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sg13_lv_nmos_tt.csv", "sg13_lv_nmos_tt_twoport.csv"]
    header, _ = extract.read_table(tmp_path / "sg13_lv_nmos_tt.csv")
    assert header["command"].endswith("--corner tt") and "--L 0.13u" in header["command"]

    # the second run reads the table it wrote
    status, captured = _run(_without_table(tmp_path), capsys)
    assert status == 0 and "copse extract" not in captured.out


def test_failed_extraction_stops_and_leaves_no_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, captured = _run(_without_table(tmp_path / "tables"), capsys)
    assert status != 0
    assert "the extraction of sg13_lv_nmos at tt failed: the kit ihp-sg13g2 is not under PDK_ROOT" in captured.err
    assert list((tmp_path / "tables").iterdir()) == []


def test_extraction_that_misses_a_check_leaves_no_table(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setattr(extract, "GM_TOLERANCE", 0.0)
    status, captured = _run(_without_table(tmp_path), capsys)
    assert status != 0
    assert "failed its second-route checks, so no table is written: FAIL  tt       gm, op against" in captured.err
    assert list(tmp_path.iterdir()) == []


def test_unknown_device_without_a_table_stops(tmp_path, capsys):
    status, captured = _run(_without_table(tmp_path) + ["--device=nokit_nmos"], capsys)
    assert status != 0
    assert "no extraction table, and copse extract knows no device 'nokit_nmos'" in captured.err


def test_device_without_gate_noise_stops():
    with pytest.raises(bound.BoundError, match="delta > 0"):
        bound.noise_figure(pulses.Doublet(0.1592e-9), dataclasses.replace(DEVICE, delta=0.0), RS)
