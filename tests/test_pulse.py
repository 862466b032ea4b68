# ==============================================================================
# test_pulse.py   doublet, tone and brickwall spectra
# ==============================================================================

import math

import numpy as np
import pytest
from scipy import integrate

from copse import pulse as pulses

SIGMA = 0.1592e-9
BAND = (2 * math.pi * 0.8e9, 2 * math.pi * 2.8e9)


def test_doublet_energy_in_the_band(capsys):
    doublet = pulses.Doublet(SIGMA)
    fraction = doublet.fraction(*BAND)
    print(f"doublet sigma 0.1592 ns: {100 * fraction:.2f} % of its energy from 0.8 to 2.8 GHz")
    assert fraction == pytest.approx(0.929, abs=0.0005)


def test_closed_form_fraction_against_the_trapezoid():
    doublet = pulses.Doublet(SIGMA)
    whole = pulses.grid(*doublet.support())
    inside = pulses.grid(*BAND)
    numeric = np.trapezoid(doublet.energy(inside), inside) / np.trapezoid(doublet.energy(whole), whole)
    assert numeric == pytest.approx(doublet.fraction(*BAND), rel=1e-6)


def test_doublet_spectrum_is_the_transform_of_eq_34():
    # eq. (34) transformed numerically; eq. (35) carries sqrt(2) less under
    # exp(-j w t), a constant that cancels in every noise figure
    def p(t):
        x = t / SIGMA
        return math.sqrt(4 / (3 * SIGMA * math.sqrt(math.pi))) * (1 - x * x) * math.exp(-x * x / 2)

    doublet = pulses.Doublet(SIGMA)
    for frequency in (0.7e9, 1.4e9, 3.0e9):
        omega = 2 * math.pi * frequency
        value, _ = integrate.quad(lambda t: p(t) * math.cos(omega * t), -12 * SIGMA, 12 * SIGMA, limit=200)
        assert value ** 2 == pytest.approx(2 * doublet.energy(omega), rel=1e-6)


def test_doublet_peaks_at_sqrt2_over_sigma():
    doublet = pulses.Doublet(SIGMA)
    omega = pulses.grid(*doublet.support(), 200001)
    assert omega[np.argmax(doublet.energy(omega))] == pytest.approx(doublet.peak(), rel=1e-3)
    assert doublet.peak() / 2 / math.pi == pytest.approx(1.414e9, rel=1e-3)


def test_tone_and_brickwall_weights():
    tone = pulses.Tone(2 * math.pi * 1e9)
    omega = pulses.grid(*tone.support())
    assert pulses.weighted(tone, omega, omega) == pytest.approx(2 * math.pi * 1e9, rel=1e-9)
    wall = pulses.Brickwall(*BAND)
    omega = pulses.grid(*wall.support())
    assert pulses.weighted(wall, omega, omega) == pytest.approx(sum(BAND) / 2, rel=1e-9)


@pytest.mark.parametrize("make", [
    lambda: pulses.Doublet(0.0), lambda: pulses.Doublet(-1e-9), lambda: pulses.Doublet("0.1592n"),
    lambda: pulses.Tone(math.nan), lambda: pulses.Brickwall(2.0, 1.0),
])
def test_bad_pulse_fails(make):
    with pytest.raises(pulses.PulseError):
        make()
