# ==============================================================================
# test_measure.py   records, S-parameters, noise figures and IIP3
# ==============================================================================

import math

import numpy as np
import pytest

from copse.measure import MeasureError, noise, records, sparams, twotone
from copse.pulse import Doublet
from conftest import CASES

SIGMA = 0.1592e-9
BAND = (0.8e9, 2.8e9)
GRID = np.arange(0.75e9, 2.85e9 + 1, 10e6)


def _dbm(amplitude, load=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_reads_columns_by_name(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency  s21_db  s11_db\n 8e8  12.5  -9\n 9e8  12.4  -8.5\n")
    record = records.read(path, ["s11_db", "frequency"])
    assert list(record["s11_db"]) == [-9.0, -8.5] and list(record["frequency"]) == [8e8, 9e8]


@pytest.mark.parametrize("name, columns, message", [
    ("absent.txt", ["frequency"], "absent.txt: ngspice wrote no table"),
    ("measure_header_only.txt", ["frequency"], "measure_header_only.txt: the table holds no rows"),
    ("measure_garbled.txt", ["frequency"], "measure_garbled.txt:3: not a row of numbers"),
    ("measure_garbled.txt", ["frequency", "s22_db"], "measure_garbled.txt: the table lacks s22_db"),
])
def test_bad_record_fails(name, columns, message):
    with pytest.raises(MeasureError, match=message):
        records.read(CASES / name, columns)


def test_record_with_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency  s21_db\n 8e8  12.5\n 9e8  inf\n")
    with pytest.raises(MeasureError, match="sweep.txt: the table holds a value that is not finite"):
        records.read(path, ["s21_db"])


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def test_db_of_power_waves():
    assert sparams.db([0.5, -2.0, 1j]) == pytest.approx([-6.0206, 6.0206, 0.0], abs=1e-4)
    with pytest.raises(MeasureError, match="zero magnitude"):
        sparams.db([0.5, 0.0])


def test_group_delay_of_an_rc_low_pass():
    frequency = np.arange(10e6, 10e9 + 1, 10e6)
    omega = 2 * np.pi * frequency
    rc = 50 * 1e-12
    delay = sparams.group_delay(frequency, 1 / (1 + 1j * omega * rc))
    assert np.all(delay > 0)
    assert delay == pytest.approx(rc / (1 + (omega * rc) ** 2), rel=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_group_delay_of_a_pure_delay(sign):
    frequency = np.arange(10e6, 10e9 + 1, 10e6)
    tau = 0.3e-9
    delay = sparams.group_delay(frequency, np.exp(-1j * sign * 2 * np.pi * frequency * tau))
    assert delay == pytest.approx(np.full(frequency.size, sign * tau), rel=1e-9)


@pytest.mark.parametrize("frequency, transfer, message", [
    ([1e9, 2e9], [1, 1j], "at least 3 frequencies"),
    ([1e9, 2e9, 3e9], [1, 0, 1j], "phase is undefined"),
    ([1e9, 3e9, 2e9], [1, 1j, -1], "not strictly increasing"),
])
def test_bad_group_delay_fails(frequency, transfer, message):
    with pytest.raises(MeasureError, match=message):
        sparams.group_delay(frequency, transfer)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_ripple_is_peak_to_peak(values):
    assert sparams.ripple(values) == 2.0


@pytest.mark.parametrize("s11, s12, s21, s22, expected", [
    (0.5, 0.0, 0.0, 0.5, 2.0),
    (0.3, 0.0, 5.0, 0.8, 1.25),
    (0.3j, 0.0, 5.0, -0.8, 1.25),
])
def test_mu_hand_values(s11, s12, s21, s22, expected):
    assert sparams.mu(s11, s12, s21, s22) == pytest.approx(expected, rel=1e-12)


def test_mu_under_1_with_a_reflection_gain():
    assert sparams.mu(1.2, 0.05, 4.0, 0.3) < 1


def test_mu_agrees_with_rollett():
    # mu > 1 exactly when K > 1 and |Delta| < 1
    generator = np.random.default_rng(7)
    count = 400

    def draw(scale):
        return scale * generator.uniform(0, 1, count) * np.exp(2j * np.pi * generator.uniform(0, 1, count))

    s11, s22, s21, s12 = draw(1.1), draw(1.1), draw(4.0), draw(0.3)
    delta = s11 * s22 - s12 * s21
    rollett = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    stable = (rollett > 1) & (abs(delta) < 1)
    assert 20 < np.count_nonzero(stable) < count - 20
    assert np.array_equal(sparams.mu(s11, s12, s21, s22) > 1, stable)


# ------------------------------------------------------------------------------
# Noise figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("celsius, expected", [(85.0, 6.70), (-40.0, 5.31), (16.85, 6.00)])
def test_matched_pad_referred_to_290(celsius, expected):
    referred = noise.refer_to_290(10 ** 0.6, 273.15 + celsius)
    assert 10 * math.log10(referred) == pytest.approx(expected, abs=0.02)

    flat = np.full(GRID.size, referred)
    assert noise.nf_mfb(GRID, flat, Doublet(SIGMA), *BAND) == pytest.approx(10 * math.log10(referred), abs=1e-9)
    assert noise.nf_spot_max(GRID, flat, *BAND) == pytest.approx(10 * math.log10(referred), abs=1e-9)


@pytest.mark.parametrize("factor, temperature, message", [
    (2.0, 0.0, "must be positive in kelvin"),
    (2.0, -40.0, "must be positive in kelvin"),
    (1 - 1e-8, 300.0, "lies under 1"),
])
def test_bad_referral_fails(factor, temperature, message):
    with pytest.raises(MeasureError, match=message):
        noise.refer_to_290(factor, temperature)


def test_referral_just_inside_the_limits():
    assert noise.refer_to_290(1 - 1e-10, 1e-3) == pytest.approx(1.0)
    assert noise.refer_to_290([1.5, 2.0], 290.0) == pytest.approx([1.5, 2.0])


def _synthetic():
    factor = 1.5 + 0.8 * ((GRID - 1.4e9) / 1.4e9) ** 2
    transfer = 8 / (1 + 1j * GRID / 3e9)
    resistance = 50.0
    psd = factor * 4 * noise.BOLTZMANN * noise.T0 * resistance * abs(transfer) ** 2
    return factor, transfer, resistance, psd


def test_bound_from_the_psd_matches_the_factor_route():
    factor, transfer, resistance, psd = _synthetic()
    doublet = Doublet(SIGMA)
    bound = noise.nf_mfb(GRID, factor, doublet, *BAND)
    assert noise.nf_mfb_from_psd(GRID, psd, transfer, resistance, doublet, *BAND) == pytest.approx(bound, abs=0.001)
    doubled = noise.nf_mfb_from_psd(GRID, 2 * psd, transfer, resistance, doublet, *BAND)
    assert doubled - bound == pytest.approx(10 * math.log10(2), abs=0.01)


def test_bound_weights_by_the_pulse():
    factor = np.where((GRID > 1.1e9) & (GRID < 1.8e9), 10 ** 0.2, 10 ** 0.6)
    bound = noise.nf_mfb(GRID, factor, Doublet(SIGMA), *BAND)

    inside = (GRID >= BAND[0]) & (GRID <= BAND[1])
    frequency = GRID[inside]
    flat = 10 * math.log10((frequency[-1] - frequency[0]) / np.trapezoid(1 / factor[inside], frequency))
    print(f"two-level F: NF_mfb {bound:.3f} dB against {flat:.3f} dB unweighted")
    assert 2.0 < bound < flat - 0.3


def test_spot_maximum_ignores_points_outside_the_band():
    factor = np.full(GRID.size, 2.0)
    factor[GRID < BAND[0]] = 20.0
    factor[np.argmin(abs(GRID - 2.0e9))] = 3.0
    assert noise.nf_spot_max(GRID, factor, *BAND) == pytest.approx(10 * math.log10(3.0))


@pytest.mark.parametrize("call, message", [
    (lambda: noise.nf_mfb(GRID[GRID < 2.79e9], np.full(GRID[GRID < 2.79e9].size, 2.0), Doublet(SIGMA), *BAND),
     "does not cover the band"),
    (lambda: noise.nf_mfb(GRID, np.full(GRID.size - 1, 2.0), Doublet(SIGMA), *BAND), "values against"),
    (lambda: noise.nf_mfb(GRID, np.full(GRID.size, 0.9), Doublet(SIGMA), *BAND), "lies under 1"),
    (lambda: noise.nf_mfb_from_psd(GRID, np.ones(GRID.size), np.ones(GRID.size), 0.0, Doublet(SIGMA), *BAND),
     "resistance must be positive"),
    (lambda: noise.nf_mfb_from_psd(GRID, np.zeros(GRID.size), np.ones(GRID.size), 50.0, Doublet(SIGMA), *BAND),
     "PSD must be positive"),
])
def test_bad_noise_input_fails(call, message):
    with pytest.raises(MeasureError, match=message):
        call()


# ------------------------------------------------------------------------------
# Two-tone IIP3
# ------------------------------------------------------------------------------

F1, F2 = 0.90e9, 1.00e9
START, LENGTH, POINTS = 1e-9, 10e-9, 1024


@pytest.fixture(scope="module")
def time():
    # ngspice steps are uneven, so the record is resampled
    steps = np.random.default_rng(1).uniform(0.5e-12, 4e-12, 6000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    assert time[-1] > START + LENGTH
    return time


def _cubic(time, amplitude, a1, a3):
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return a1 * x + a3 * x ** 3


def test_single_tone_amplitude_and_power(time):
    values = 0.2 * np.sin(2 * np.pi * 1.3e9 * time + 0.4)
    assert twotone.amplitudes(time, values, [1.3e9], START, LENGTH, POINTS) == pytest.approx([0.2], rel=1e-5)
    assert twotone.tone_powers(time, values, 1.3e9, START, LENGTH, POINTS) == pytest.approx([_dbm(0.2)], abs=1e-4)


@pytest.mark.parametrize("a3", [-2000.0, 2000.0])
def test_iip3_of_a_cubic(time, a3):
    a1, amplitude = 10.0, 3e-3
    expected = _dbm(math.sqrt(4 * a1 / (3 * abs(a3))))
    result = twotone.two_tone(time, _cubic(time, amplitude, a1, a3), F1, F2, START, LENGTH, POINTS)
    first, second, worst = twotone.iip3_pair(_dbm(amplitude), result)
    print(f"a3 {a3:+g}: IIP3 {first:.3f} and {second:.3f} dBm against {expected:.3f} dBm")
    for found in (first, second, worst):
        assert found == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("a3", [-2000.0, 2000.0])
def test_im3_rises_three_times_as_fast(time, a3):
    high = 3e-3
    low = high * 10 ** (-5 / 20)
    results = [twotone.two_tone(time, _cubic(time, level, 10.0, a3), F1, F2, START, LENGTH, POINTS)
               for level in (low, high)]
    for product in ("product1", "product2"):
        rise = twotone.slope(_dbm(low), getattr(results[0], product), _dbm(high), getattr(results[1], product))
        assert rise == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("products", [(-70.0, -60.0), (-60.0, -70.0)])
def test_pair_takes_the_worse_intercept(products):
    result = twotone.TwoTone(-10.0, -10.0, *products)
    first, second, worst = twotone.iip3_pair(-30.0, result)
    assert sorted([first, second]) == [-5.0, 0.0] and worst == -5.0


def test_intercept_and_slope_arithmetic():
    assert twotone.intercept(-30.0, -10.0, -70.0) == 0.0
    assert twotone.slope(-35.0, -80.0, -30.0, -65.0) == 3.0
    with pytest.raises(MeasureError, match="two different input levels"):
        twotone.slope(-30.0, -80.0, -30.0, -65.0)


def test_record_too_short_for_the_spacing_fails(time):
    values = _cubic(time, 3e-3, 10.0, -2000.0)
    with pytest.raises(MeasureError, match="too short for the tone spacing"):
        twotone.two_tone(time, values, F1, F2, START, 5e-9, POINTS)


@pytest.mark.parametrize("frequencies, length, points, message", [
    ([0.95e9], LENGTH, POINTS, r"9.5e\+08 Hz is not on a bin"),
    ([0.9e9 * (1 + 2e-7)], LENGTH, POINTS, "not on a bin"),
    ([3.2e9], LENGTH, 64, "not below Nyquist"),
    ([1e9], 20e-9, POINTS, "do not cover the record"),
    ([1e9], LENGTH, 7, "at least 8 whole points"),
])
def test_bad_spectrum_request_fails(time, frequencies, length, points, message):
    values = np.cos(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError, match=message):
        twotone.amplitudes(time, values, frequencies, START, length, points)


def test_spectrum_request_just_inside_the_limits(time):
    values = np.cos(2 * np.pi * 1e9 * time)
    assert twotone.amplitudes(time, values, [0.9e9 * (1 + 0.5e-7), 3.1e9], START, LENGTH, 64)[0] < 1e-3
    slow = np.cos(2 * np.pi * 0.3e9 * time)
    assert twotone.amplitudes(time, slow, [0.3e9], START, LENGTH, 8) == pytest.approx([1.0], rel=1e-3)


def test_tone_off_its_bin_fails(time):
    with pytest.raises(MeasureError, match="not on a bin"):
        twotone.two_tone(time, _cubic(time, 3e-3, 10.0, -2000.0), 0.95e9, 1.05e9, START, LENGTH, POINTS)


def test_time_not_increasing_fails(time):
    jumbled = time.copy()
    jumbled[10], jumbled[11] = jumbled[11], jumbled[10]
    with pytest.raises(MeasureError, match="time is not strictly increasing"):
        twotone.uniform(jumbled, np.zeros(time.size), START, LENGTH, POINTS)
