# ==============================================================================
# gatenoise.py   induced gate noise decision and stated noise sets
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0        = 290.0

# A device counts as showing induced gate noise when its uncorrelated gate
# current, normalised as eta = Gu / (Rd (w Cgs)^2), exceeds this at every
# frequency. The long-channel set gives 0.338 at gm = gd0, and a series gate
# resistance alone gives 0.
PRESENT = 0.01


class GateNoiseError(Exception):
    pass


@dataclass(frozen=True)
class NoiseSet:
    name: str
    gamma: float
    delta: float
    c: float
    source: str


STATED = {
    "long-channel": NoiseSet("long-channel", 2 / 3, 4 / 3, 0.394,
                             '"Low-Noise Amplifier Design for Ultrawideband Radio", Section II-B'),
    "measured":     NoiseSet("measured", 1.0, 4.0, 0.98,
                             '"Low-Noise Amplifier Design for Ultrawideband Radio", Section IV-A'),
}


@dataclass
class Decision:
    present: bool
    eta: np.ndarray
    frequency: np.ndarray
    gate_resistance: float

    def summary(self):
        word = "present" if self.present else "absent"
        return (f"induced gate noise {word}: eta {self.eta.min():.4g} to {self.eta.max():.4g} "
                f"from {self.frequency[0] / 1e9:.4g} to {self.frequency[-1] / 1e9:.4g} GHz "
                f"(threshold {PRESENT}), series gate resistance {self.gate_resistance:.3g} ohm")


# ------------------------------------------------------------------------------
# Two-port noise parameters
# ------------------------------------------------------------------------------

def refer_to_t0(nfmin_db, rn, temperature):
    """NFmin (dB) and Rn that ngspice refers to the circuit temperature, referred to 290 K."""
    factor = np.asarray(10.0 ** (np.asarray(nfmin_db, dtype=float) / 10.0)) - 1.0
    scale = temperature / T0
    return 1.0 + factor * scale, np.asarray(rn, dtype=float) * scale


def admittance(sopt, z0=50.0):
    """Yopt from the optimum source reflection coefficient."""
    sopt = np.asarray(sopt, dtype=complex)
    return (1.0 - sopt) / (1.0 + sopt) / z0


def _vector(name, values, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise GateNoiseError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise GateNoiseError(f"{name} must be a list of numbers")
    if not np.all(np.isfinite(array)):
        raise GateNoiseError(f"{name} holds a value that is not finite")
    if count is not None and array.size != count:
        raise GateNoiseError(f"{name} has {array.size} values against {count} frequencies")
    return array


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise GateNoiseError(f"{name} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise GateNoiseError(f"{name} must be positive, not {value}")
    return value


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

def normalised_gate_noise(frequency, fmin, rn, gopt, bopt, rd, cgs, rg=0.0, cgg=None):
    """eta = Gu / (Rd (w Cgs)^2) at each frequency, in rising order, from two-port
    noise parameters referred to 290 K.

    fmin is the noise factor (not dB) and rd the drain noise referred to the gate
    as a resistance at 290 K, S_id / (4 k T0 gm^2). cgs is the intrinsic gate
    capacitance. rg is the series gate resistance of the device that was
    simulated and cgg the whole capacitance it drives (cgs when not given).
    Returns the frequencies and eta, both sorted.
    """
    frequency = _vector("frequency", frequency)
    count = frequency.size
    if count < 2:
        raise GateNoiseError("the decision needs at least two frequencies")
    if np.any(frequency <= 0):
        raise GateNoiseError("frequency must be positive")
    if np.unique(frequency).size != count:
        raise GateNoiseError("a frequency is given twice")
    fmin = _vector("fmin", fmin, count)
    rn = _vector("rn", rn, count)
    gopt = _vector("gopt", gopt, count)
    _vector("bopt", bopt, count)
    rd = _positive("rd", rd)
    cgs = _positive("cgs", cgs)
    cgg = cgs if cgg is None else _positive("cgg", cgg)
    try:
        rg = float(rg)
    except (TypeError, ValueError):
        raise GateNoiseError("rg is not a number") from None
    if not math.isfinite(rg) or rg < 0:
        raise GateNoiseError(f"rg must be zero or positive, not {rg}")
    if np.any(fmin < 1.0 - 1e-9):
        raise GateNoiseError("fmin is a noise factor and cannot lie under 1")
    if np.any(rn <= rg):
        raise GateNoiseError("rn must exceed the series gate resistance")
    if np.any(gopt < 0):
        raise GateNoiseError("gopt cannot be negative")

    order = np.argsort(frequency)
    frequency, fmin, rn, gopt = frequency[order], fmin[order], rn[order], gopt[order]
    omega = 2 * np.pi * frequency

    # uncorrelated current noise, Gu = Rn (Gopt^2 - Gcor^2)
    gcor = (fmin - 1.0) / (2.0 * rn) - gopt
    measured = rn * (gopt ** 2 - gcor ** 2)

    # A series gate resistance alone also gives Gu = (w Cgg)^2 (Rn - Rg) Rg / Rn,
    # which grows as f^2 like induced gate noise. The two cannot be told apart
    # from the parameters alone, so the known resistance is taken off.
    series = (omega * cgg) ** 2 * (rn - rg) * rg / rn
    return frequency, (measured - series) / (rd * (omega * cgs) ** 2)


def decide(frequency, fmin, rn, gopt, bopt, rd, cgs, rg=0.0, cgg=None):
    """Present when eta exceeds PRESENT at every frequency, absent when at none."""
    frequency, eta = normalised_gate_noise(frequency, fmin, rn, gopt, bopt, rd, cgs, rg, cgg)
    above = eta > PRESENT
    if above.all():
        present = True
    elif not above.any():
        present = False
    else:
        raise GateNoiseError(f"undecided: eta crosses {PRESENT} inside the band "
                             f"({eta.min():.4g} to {eta.max():.4g})")
    return Decision(present, eta, frequency, float(rg))


# ------------------------------------------------------------------------------
# Noise coefficients from the operating point
# ------------------------------------------------------------------------------

def gamma(sid, gd0, temperature):
    """Channel noise coefficient, S_id = 4 k T gamma gd0."""
    return sid / (4 * BOLTZMANN * temperature * gd0)


def delta(sig_1k, gd0, cgs, temperature):
    """Induced gate noise coefficient, S_ig = 4 k T delta (w Cgs)^2 / (5 gd0).

    PSP gives the gate noise PSD at 1 kHz, and it rises as f^2.
    """
    omega = 2 * np.pi * 1e3
    return 5 * gd0 * sig_1k / (4 * BOLTZMANN * temperature * (omega * cgs) ** 2)
