# ==============================================================================
# pulse.py   energy spectra of the received pulse
# ==============================================================================

import math

import numpy as np
from scipy.special import erf


class PulseError(Exception):
    pass


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise PulseError(f"{name} must be a positive number, not {value!r}")
    return float(value)


class Doublet:
    """Eq. (34) and (35): the second derivative of a Gaussian, energy spectrum
    |P(w)|^2 = (4 sigma sqrt(pi) / 3) (sigma w)^4 exp(-(sigma w)^2)."""

    name = "doublet"

    def __init__(self, sigma):
        self.sigma = _positive("sigma", sigma)

    def energy(self, omega):
        x = self.sigma * np.asarray(omega, dtype=float)
        return 4 * self.sigma * math.sqrt(math.pi) / 3 * x ** 4 * np.exp(-x ** 2)

    def support(self):
        # exp(-144) of the peak is left out above 12 / sigma
        return 1e-6 / self.sigma, 12 / self.sigma

    def fraction(self, low, high):
        """Energy between two angular frequencies over the whole, in closed form."""
        def primitive(x):
            return 3 / 8 * math.sqrt(math.pi) * erf(x) - math.exp(-x * x) * (x ** 3 / 2 + 3 * x / 4)
        total = 3 / 8 * math.sqrt(math.pi)
        return (primitive(self.sigma * high) - primitive(self.sigma * low)) / total

    def peak(self):
        return math.sqrt(2) / self.sigma


class Tone:
    """A narrow Gaussian band around w0, of relative width 'width'."""

    name = "tone"

    def __init__(self, omega0, width=1e-4):
        self.omega0 = _positive("omega0", omega0)
        self.width = _positive("width", width)

    def energy(self, omega):
        x = (np.asarray(omega, dtype=float) - self.omega0) / (self.width * self.omega0)
        return np.exp(-x ** 2 / 2)

    def support(self):
        return self.omega0 * (1 - 10 * self.width), self.omega0 * (1 + 10 * self.width)

    def peak(self):
        return self.omega0


class Brickwall:
    """Flat from w1 to w2."""

    name = "brickwall"

    def __init__(self, omega1, omega2):
        self.omega1 = _positive("omega1", omega1)
        self.omega2 = _positive("omega2", omega2)
        if self.omega2 <= self.omega1:
            raise PulseError("a brickwall needs omega1 under omega2")

    def energy(self, omega):
        omega = np.asarray(omega, dtype=float)
        return np.where((omega >= self.omega1) & (omega <= self.omega2), 1.0, 0.0)

    def support(self):
        return self.omega1, self.omega2

    def peak(self):
        return (self.omega1 + self.omega2) / 2


def grid(low, high, points=20001):
    """Angular frequencies for the trapezoid rule."""
    return np.linspace(low, high, points)


def weighted(pulse, omega, values):
    """The pulse-weighted mean of values over the grid: integral W v / integral W."""
    weight = pulse.energy(omega)
    total = np.trapezoid(weight, omega)
    if not total > 0:
        raise PulseError("the pulse holds no energy on this grid")
    return np.trapezoid(weight * values, omega) / total
