# ==============================================================================
# noise.py   spot and matched-filter-bound noise figures
# ==============================================================================

import math

import numpy as np

from copse.measure import MeasureError, records, reduce

BOLTZMANN = 1.380649e-23
T0        = 290.0


def _factor(factor, count=None):
    factor = records.vector("noise factor", factor, count)
    if np.any(factor < 1 - 1e-9):
        raise MeasureError("a noise factor lies under 1")
    return factor


def refer_to_290(factor, temperature):
    """Noise factor with the source at the circuit temperature (kelvin), referred to 290 K."""
    if not math.isfinite(temperature) or temperature <= 0:
        raise MeasureError(f"the circuit temperature must be positive in kelvin, not {temperature}")
    _factor(np.ravel(factor))
    return 1 + (np.asarray(factor, dtype=float) - 1) * temperature / T0


def _band(frequency, pulse, start, stop):
    inside = records.covers(frequency, start, stop)
    frequency = np.asarray(frequency, dtype=float)[inside]
    weight = pulse.energy(2 * np.pi * frequency)
    total = np.trapezoid(weight, frequency)
    if not total > 0:
        raise MeasureError(f"the pulse holds no energy from {start:.6g} to {stop:.6g} Hz")
    return inside, frequency, weight, total


def nf_mfb(frequency, factor, pulse, start, stop):
    """10 log10 of integral W df over integral W / F df, in dB."""
    inside, frequency, weight, total = _band(frequency, pulse, start, stop)
    factor = _factor(factor, inside.size)[inside]
    return float(10 * np.log10(total / np.trapezoid(weight / factor, frequency)))


def nf_spot_max(frequency, factor, start, stop):
    factor = _factor(factor)
    return reduce.worst("nf", frequency, 10 * np.log10(factor), start, stop)


def nf_mfb_from_psd(frequency, output_psd, transfer, resistance, pulse, start, stop):
    """The same bound from the output noise PSD (V^2/Hz), |H| from the source EMF and R."""
    if not math.isfinite(resistance) or resistance <= 0:
        raise MeasureError(f"the source resistance must be positive, not {resistance}")
    inside, frequency, weight, total = _band(frequency, pulse, start, stop)
    output_psd = records.vector("output noise PSD", output_psd, inside.size)[inside]
    transfer = np.abs(records.vector("transfer", transfer, inside.size, complex))[inside]
    if np.any(output_psd <= 0):
        raise MeasureError("the output noise PSD must be positive")
    source = 4 * BOLTZMANN * T0 * resistance * transfer ** 2
    return float(10 * np.log10(total / np.trapezoid(weight * source / output_psd, frequency)))
