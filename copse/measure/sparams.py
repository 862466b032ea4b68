# ==============================================================================
# sparams.py   S-parameter magnitude, delay and stability
# ==============================================================================

import numpy as np

from copse.measure import MeasureError, records


def db(values):
    magnitude = np.abs(records.vector("S-parameter", values, kind=complex))
    if np.any(magnitude == 0):
        raise MeasureError("an S-parameter of zero magnitude has no value in dB")
    return 20 * np.log10(magnitude)


def group_delay(frequency, transfer):
    """-d(phase)/d(omega) in seconds, on the given grid."""
    frequency = records.increasing("frequency", frequency)
    if frequency.size < 3:
        raise MeasureError("the group delay needs at least 3 frequencies")
    transfer = records.vector("transfer", transfer, frequency.size, complex)
    if np.any(transfer == 0):
        raise MeasureError("the transfer is zero at some frequency, so its phase is undefined")
    phase = np.unwrap(np.angle(transfer))
    return -np.gradient(phase, 2 * np.pi * frequency, edge_order=2)


def ripple(values):
    return float(np.ptp(records.vector("ripple values", values)))


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor, elementwise."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21

    # a matched unilateral two-port has a zero denominator, so mu is infinite
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))
