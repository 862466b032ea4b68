# ==============================================================================
# records.py   wrdata records and frequency grids
# ==============================================================================

import numpy as np

from copse import ngspice
from copse.measure import MeasureError

TOLERANCE = 1e-6


def read(path, columns):
    """A dict from each named column of a wrdata record to its array."""
    try:
        return ngspice.read_table(path, columns)
    except ngspice.NgspiceError as error:
        raise MeasureError(str(error)) from None


def vector(name, values, count=None, kind=float):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if count is not None and array.size != count:
        raise MeasureError(f"{name} has {array.size} values against {count} points")
    return array


def increasing(name, values):
    array = vector(name, values)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def covers(frequency, start, stop):
    """The points of the grid inside [start, stop], which it must span."""
    frequency = increasing("frequency", frequency)
    if not 0 <= start < stop:
        raise MeasureError(f"the band {start:.6g} to {stop:.6g} Hz is empty")
    low = start * (1 - TOLERANCE)
    high = stop * (1 + TOLERANCE)
    if frequency[0] > start * (1 + TOLERANCE) or frequency[-1] < stop * (1 - TOLERANCE):
        raise MeasureError(f"the frequency grid ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz) "
                           f"does not cover the band {start:.6g} to {stop:.6g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the frequency grid holds fewer than 2 points from {start:.6g} to {stop:.6g} Hz")
    return inside
