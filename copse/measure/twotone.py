# ==============================================================================
# twotone.py   two-tone IIP3 from a coherent FFT
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from copse.measure import MeasureError, records, reduce

TOLERANCE = 1e-6


@dataclass(frozen=True)
class TwoTone:
    tone1:    float     # dBm at f1
    tone2:    float     # dBm at f2
    product1: float     # dBm at 2 f1 - f2
    product2: float     # dBm at 2 f2 - f1


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def _record(length, points):
    if not length > 0:
        raise MeasureError(f"the record length must be positive, not {length}")
    if int(points) != points or points < 8:
        raise MeasureError(f"a record needs at least 8 whole points, not {points}")
    return int(points)


def uniform(time, values, start, length, points):
    """Resample onto points uniform steps from start, the end excluded."""
    points = _record(length, points)
    time = records.increasing("time", time)
    values = records.vector("values", values, time.size)
    stop = start + length
    slack = TOLERANCE * length
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"the time data ({time[0]:.6g} to {time[-1]:.6g} s) "
                           f"do not cover the record {start:.6g} to {stop:.6g} s")
    return CubicSpline(time, values)(start + length * np.arange(points) / points)


def _bins(frequencies, length, points):
    indices = []
    for frequency in np.atleast_1d(np.asarray(frequencies, dtype=float)):
        position = frequency * length
        index = int(round(position))
        if not frequency > 0 or abs(position - index) > TOLERANCE:
            raise MeasureError(f"{frequency:.6g} Hz is not on a bin of the {length:.6g} s record")
        if index >= points / 2:
            raise MeasureError(f"{frequency:.6g} Hz is not below Nyquist with {points} points "
                               f"in {length:.6g} s")
        indices.append(index)
    return indices


def amplitudes(time, values, frequencies, start, length, points):
    """Peak amplitude (V) at each frequency, rectangular window."""
    points = _record(length, points)
    indices = _bins(frequencies, length, points)
    spectrum = np.fft.rfft(uniform(time, values, start, length, points))
    return 2 * np.abs(spectrum[indices]) / points


def tone_powers(time, values, frequencies, start, length, points, load=50.0):
    """Power (dBm) at each frequency into the load."""
    amplitude = amplitudes(time, values, frequencies, start, length, points)
    if np.any(amplitude == 0):
        raise MeasureError("a tone holds no power, so it has no value in dBm")
    return 10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3)


# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------

def two_tone(time, values, f1, f2, start, length, points, load=50.0):
    spacing = abs(f2 - f1)
    if not (f1 > 0 and f2 > 0 and spacing > 0):
        raise MeasureError(f"two distinct positive tones are needed, not {f1:.6g} and {f2:.6g} Hz")
    if length * spacing < 1 - TOLERANCE:
        raise MeasureError(f"the record of {length:.6g} s is too short for the tone spacing "
                           f"of {spacing:.6g} Hz, which needs {1 / spacing:.6g} s")
    if min(2 * f1 - f2, 2 * f2 - f1) <= 0:
        raise MeasureError(f"an IM3 product of {f1:.6g} and {f2:.6g} Hz falls at or under 0 Hz")
    powers = tone_powers(time, values, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], start, length, points, load)
    return TwoTone(*(float(power) for power in powers))


def intercept(input_dbm, fundamental_dbm, im3_dbm):
    return input_dbm + (fundamental_dbm - im3_dbm) / 2


def slope(input_low, im3_low, input_high, im3_high):
    if input_high == input_low:
        raise MeasureError("the IM3 slope needs two different input levels")
    return (im3_high - im3_low) / (input_high - input_low)


def iip3_pair(input_dbm, result):
    """IIP3 (dBm) from the product next to f1, the one next to f2, and the worse."""
    first = float(intercept(input_dbm, result.tone1, result.product1))
    second = float(intercept(input_dbm, result.tone2, result.product2))
    return first, second, reduce.least([first, second])


def stage_intercept(total_dbm, core_dbm):
    """Input-referred IIP3 of the stages after the core, from the whole and the core,
    with their IM3 adding in phase; None where the stages cancel part of it."""
    inverse = 10 ** (-total_dbm / 10) - 10 ** (-core_dbm / 10)
    if inverse <= 0:
        return None
    return -10 * math.log10(inverse)
