# ==============================================================================
# test_gatenoise.py   induced gate noise decision on closed-form devices
# ==============================================================================

import numpy as np
import pytest

from copse import gatenoise

K  = 1.380649e-23
T0 = 290.0
FREQUENCY = np.linspace(1e9, 20e9, 20)


def device(frequency, cgs, gm, gd0, gamma, delta, c, rg):
    """Two-port noise parameters of an intrinsic device at 290 K.

    A gate resistance rg (thermal) leads to the gate node, which holds cgs and
    the induced gate current ig; the drain carries gm v and id. The correlation
    <ig id*> = c sqrt(Sig Sid) with c = j|c| gives the classical Bopt.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    sid = 4 * K * T0 * gamma * gd0
    sig = 4 * K * T0 * delta * (omega * cgs) ** 2 / (5 * gd0)
    svr = 4 * K * T0 * rg
    sgd = c * np.sqrt(sig * sid)

    # chain sources: en = vr - rg ig + a id, in = -ig + b id
    a = (1 + 1j * omega * cgs * rg) / gm
    b = 1j * omega * cgs / gm
    cv = svr + rg ** 2 * sig + abs(a) ** 2 * sid - 2 * rg * np.real(np.conj(a) * sgd)
    ci = sig + abs(b) ** 2 * sid - 2 * np.real(np.conj(b) * sgd)
    cvi = rg * sig - np.conj(a) * sgd - rg * b * np.conj(sgd) + b * np.conj(a) * sid

    rn = cv / (4 * K * T0)
    ycor = cvi / cv
    gu = (ci - abs(ycor) ** 2 * cv) / (4 * K * T0)
    gopt = np.sqrt(gu / rn + ycor.real ** 2)
    bopt = -ycor.imag
    fmin = 1 + 2 * rn * (gopt + ycor.real)
    return fmin, rn, gopt, bopt


# delta = 0 with a 5 ohm gate resistance: Cgs 100 fF, gm 50 mS, gamma gd0 60 mS
RESISTIVE = dict(cgs=100e-15, gm=50e-3, gd0=90e-3, gamma=2 / 3, delta=0.0, c=0j, rg=5.0)
# the long-channel set with no gate resistance
INDUCED = dict(cgs=100e-15, gm=50e-3, gd0=90e-3, gamma=2 / 3, delta=4 / 3, c=0.394j, rg=0.0)


def _decide(case, frequency):
    fmin, rn, gopt, bopt = device(frequency, **case)
    rd = case["gamma"] * case["gd0"] / case["gm"] ** 2
    return gatenoise.decide(frequency, fmin, rn, gopt, bopt, rd, case["cgs"], case["rg"])


# ------------------------------------------------------------------------------
# Closed-form cases
# ------------------------------------------------------------------------------

def test_closed_form_reduces_to_the_classical_minimum():
    fmin, rn, gopt, bopt = device(FREQUENCY, **INDUCED)
    case = INDUCED
    alpha = case["gm"] / case["gd0"]
    omega = 2 * np.pi * FREQUENCY
    root = np.sqrt(case["delta"] / (5 * case["gamma"]))
    assert np.allclose(gopt, alpha * omega * case["cgs"] * root * np.sqrt(1 - 0.394 ** 2))
    assert np.allclose(bopt, -omega * case["cgs"] * (1 - alpha * 0.394 * root))
    omega_t = case["gm"] / case["cgs"]
    expected = 1 + 2 / np.sqrt(5) * omega / omega_t * np.sqrt(case["gamma"] * case["delta"] * (1 - 0.394 ** 2))
    assert np.allclose(fmin, expected)


def test_resistive_gate_grows_like_induced_noise():
    # the naive criterion: Gopt and NFmin - 1 both rise nearly as f
    fmin, rn, gopt, bopt = device(FREQUENCY, **RESISTIVE)
    assert np.ptp(gopt / FREQUENCY) / np.mean(gopt / FREQUENCY) < 0.02
    assert np.ptp((fmin - 1) / FREQUENCY) / np.mean((fmin - 1) / FREQUENCY) < 0.2


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_resistive_gate_reports_absent(order):
    frequency = FREQUENCY if order == "rising" else FREQUENCY[::-1]
    decision = _decide(RESISTIVE, frequency)
    assert decision.present is False
    assert np.all(np.abs(decision.eta) < 1e-3)


def test_resistive_gate_undeclared_reads_as_induced():
    # the same device with its resistance left out of the decision: this is why
    # extract decides on the copy whose series resistances are zero
    fmin, rn, gopt, bopt = device(FREQUENCY, **RESISTIVE)
    rd = RESISTIVE["gamma"] * RESISTIVE["gd0"] / RESISTIVE["gm"] ** 2
    assert gatenoise.decide(FREQUENCY, fmin, rn, gopt, bopt, rd, RESISTIVE["cgs"]).present is True


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_long_channel_set_reports_present(order):
    frequency = FREQUENCY if order == "rising" else FREQUENCY[::-1]
    decision = _decide(INDUCED, frequency)
    assert decision.present is True
    alpha = INDUCED["gm"] / INDUCED["gd0"]
    expected = alpha ** 2 * (4 / 3) * (1 - 0.394 ** 2) / (5 * 2 / 3)
    assert decision.eta == pytest.approx(np.full(20, expected), rel=1e-6)


def test_both_together_report_present():
    case = dict(INDUCED, rg=5.0)
    assert _decide(case, FREQUENCY).present is True


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

def _eta_case(eta):
    """Parameters whose eta is exactly the given value at every frequency."""
    omega = 2 * np.pi * FREQUENCY
    rd, cgs = 24.0, 100e-15
    gu = eta * rd * (omega * cgs) ** 2
    gopt = np.sqrt(gu / rd)
    return FREQUENCY, 1 + 2 * rd * gopt, np.full(20, rd), gopt, -omega * cgs, rd, cgs


def test_just_over_threshold_is_present():
    assert gatenoise.decide(*_eta_case(gatenoise.PRESENT * 1.01)).present is True


def test_just_under_threshold_is_absent():
    assert gatenoise.decide(*_eta_case(gatenoise.PRESENT * 0.99)).present is False


def test_crossing_threshold_is_undecided():
    frequency, fmin, rn, gopt, bopt, rd, cgs = _eta_case(gatenoise.PRESENT * 1.01)
    gopt = gopt.copy()
    gopt[:10] *= 0.5
    fmin = 1 + 2 * rn * gopt
    with pytest.raises(gatenoise.GateNoiseError, match="undecided"):
        gatenoise.decide(frequency, fmin, rn, gopt, bopt, rd, cgs)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def _good():
    return list(_eta_case(0.3)) + [0.0]


@pytest.mark.parametrize("index, value, message", [
    (0, [1e9], "at least two frequencies"),
    (0, [], "must be a list"),
    (1, np.full(19, 1.1), "19 values against 20"),
    (2, np.full(20, np.nan), "not finite"),
    (2, np.zeros(20), "rn must exceed the series gate resistance"),
    (3, "garbled", "not a list of numbers"),
    (1, np.full(20, 0.5), "cannot lie under 1"),
    (5, 0.0, "rd must be positive"),
    (6, None, "cgs is not a number"),
    (7, -1.0, "rg must be zero or positive"),
    (7, 30.0, "rn must exceed the series gate resistance"),
])
def test_garbled_input_fails(index, value, message):
    arguments = _good()
    arguments[index] = value
    with pytest.raises(gatenoise.GateNoiseError, match=message):
        gatenoise.decide(*arguments)


def test_repeated_frequency_fails():
    arguments = _good()
    frequency = np.array(arguments[0])
    frequency[1] = frequency[0]
    arguments[0] = frequency
    with pytest.raises(gatenoise.GateNoiseError, match="given twice"):
        gatenoise.decide(*arguments)


# ------------------------------------------------------------------------------
# Temperature reference and coefficients
# ------------------------------------------------------------------------------

def test_pad_referred_to_290_kelvin():
    # a 6 dB pad reads 6.00 dB at 85 C and 6.70 dB once referred to 290 K
    fmin, rn = gatenoise.refer_to_t0([6.0], [100.0], 358.15)
    assert 10 * np.log10(fmin[0]) == pytest.approx(6.70, abs=0.01)
    assert rn[0] == pytest.approx(100.0 * 358.15 / 290)


def test_gamma_and_delta_from_psds():
    temperature = 300.0
    gd0, cgs = 90e-3, 100e-15
    sid = 4 * K * temperature * (2 / 3) * gd0
    sig_1k = 4 * K * temperature * (4 / 3) * (2 * np.pi * 1e3 * cgs) ** 2 / (5 * gd0)
    assert gatenoise.gamma(sid, gd0, temperature) == pytest.approx(2 / 3)
    assert gatenoise.delta(sig_1k, gd0, cgs, temperature) == pytest.approx(4 / 3)


def test_long_channel_device_has_a_resistive_twin():
    # The four parameters alone cannot decide: a device with Rg and no induced
    # gate noise, sized from Yopt and Rn, gives the same parameters within 2 %.
    fmin, rn, gopt, bopt = device(FREQUENCY, **INDUCED)
    admittance = gopt ** 2 + bopt ** 2
    rg = (rn * gopt ** 2 / admittance)[0]
    rd = (rn * bopt ** 2 / admittance)[0]
    cgs = (admittance / (2 * np.pi * FREQUENCY * abs(bopt)))[0]
    gm = 50e-3
    twin = device(FREQUENCY, cgs=cgs, gm=gm, gd0=rd * gm ** 2 * 1.5, gamma=2 / 3, delta=0.0, c=0j, rg=rg)
    for original, copy in zip((fmin, rn, gopt, bopt), twin):
        assert np.allclose(copy, original, rtol=0.02)
    assert rg == pytest.approx(2.96, abs=0.01)
