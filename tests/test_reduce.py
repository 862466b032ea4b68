# ==============================================================================
# test_reduce.py   worst-over-band reducers and band grids
# ==============================================================================

import math

import numpy as np
import pytest

from copse.measure import MeasureError, reduce

BAND = (0.8e9, 2.8e9)
EDGES = np.array([0.8e9, 2.8e9])

# two unequal values and the worst of them
PAIRS = {
    "s21":  ([12.5, 11.9], 11.9),
    "s11":  ([-3.0, -9.0], -3.0),
    "s22":  ([-8.0, -12.0], -8.0),
    "s12":  ([-30.0, -25.0], -25.0),
    "nf":   ([3.1, 3.4], 3.4),
    "mu":   ([1.2, 1.05], 1.05),
    "iip3": ([-10.0, -12.0], -12.0),
}


def test_every_row_has_a_case():
    assert set(PAIRS) == set(reduce.SENSE)


@pytest.mark.parametrize("row", sorted(PAIRS))
@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(row, order):
    values, expected = PAIRS[row]
    values = values[::order]
    found = reduce.worst(row, EDGES, values, *BAND)
    assert found == expected, f"{row}: the worst over the band of {values} is {expected}, not {found}"


@pytest.mark.parametrize("values", [[2.0, 7.0], [7.0, 2.0]])
def test_least_and_greatest(values):
    assert reduce.least(values) == 2.0
    assert reduce.greatest(values) == 7.0


@pytest.mark.parametrize("row", sorted(PAIRS))
def test_value_just_outside_the_band_is_ignored(row):
    values, expected = PAIRS[row]
    outside = expected + (10.0 if reduce.SENSE[row] == "greatest" else -10.0)
    frequency = np.array([0.79e9, *EDGES])
    assert reduce.worst(row, frequency, [outside, *values], *BAND) == expected


@pytest.mark.parametrize("stop", [2.79e9, 2.8e9 * (1 - 2e-6)])
def test_grid_short_of_the_band_fails(stop):
    with pytest.raises(MeasureError, match="does not cover the band"):
        reduce.worst("s11", np.array([0.8e9, stop]), [-9.0, -8.0], *BAND)


def test_grid_within_the_tolerance_passes():
    frequency = np.array([0.8e9 * (1 + 0.5e-6), 2.8e9 * (1 - 0.5e-6)])
    assert reduce.worst("s11", frequency, [-9.0, -8.0], *BAND) == -8.0


@pytest.mark.parametrize("frequency, message", [
    ([0.8e9, 2.8e9, 2.8e9], "not strictly increasing"),
    ([0.8e9, 2.8e9, 1.5e9], "not strictly increasing"),
    ([0.5e9, 0.7e9, 3.0e9], "fewer than 2 points"),
])
def test_bad_grid_fails(frequency, message):
    with pytest.raises(MeasureError, match=message):
        reduce.worst("nf", np.array(frequency), [3.0, 3.1, 3.2], *BAND)


@pytest.mark.parametrize("reducer", [reduce.least, reduce.greatest])
@pytest.mark.parametrize("values, message", [([], "no values"), ([1.0, math.nan], "NaN")])
def test_empty_or_nan_fails(reducer, values, message):
    with pytest.raises(MeasureError, match=message):
        reducer(values)


def test_nan_in_the_band_fails():
    with pytest.raises(MeasureError, match="NaN"):
        reduce.worst("s21", EDGES, [12.0, math.nan], *BAND)


def test_unknown_row_fails():
    with pytest.raises(MeasureError, match="no sense is known for the row 's31'"):
        reduce.worst("s31", EDGES, [1.0, 2.0], *BAND)


def test_values_against_another_grid_fail():
    with pytest.raises(MeasureError, match="3 values against 2 frequencies"):
        reduce.worst("nf", EDGES, [3.0, 3.1, 3.2], *BAND)
