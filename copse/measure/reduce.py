# ==============================================================================
# reduce.py   worst value of a row over the band
# ==============================================================================

import numpy as np

from copse.measure import MeasureError, records

SENSE = {
    "s21":  "least",
    "s11":  "greatest",
    "s22":  "greatest",
    "s12":  "greatest",
    "nf":   "greatest",
    "mu":   "least",
    "iip3": "least",
}


def _checked(values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the values to reduce are not numbers") from None
    if values.size == 0:
        raise MeasureError("no values to reduce")
    if np.any(np.isnan(values)):
        raise MeasureError("a value to reduce is NaN")
    return values


def least(values):
    return float(np.min(_checked(values)))


def greatest(values):
    return float(np.max(_checked(values)))


def worst(row, frequency, values, start, stop):
    if row not in SENSE:
        raise MeasureError(f"no sense is known for the row {row!r}")
    inside = records.covers(frequency, start, stop)
    values = _checked(values)
    if values.shape != inside.shape:
        raise MeasureError(f"{row}: {values.size} values against {inside.size} frequencies")
    reducer = least if SENSE[row] == "least" else greatest
    return reducer(values[inside])
