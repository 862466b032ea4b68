# ==============================================================================
# test_startup.py   start-up and step settling against hand values
# ==============================================================================

import math

import numpy as np
import pytest

from copse.measure import MeasureError, post, startup

TIME = np.arange(0, 4001) * 1e-9
STEP = 3e-6


def _current(rise=50e-9, bump=0.2, decay=20e-9, final=4.0):
    current = final * (1 - np.exp(-TIME / rise))
    after = TIME > STEP
    current[after] += bump * np.exp(-(TIME[after] - STEP) / decay)
    return current


def test_hand_values():
    ratio, start, settle = startup.evaluate(TIME, _current(), STEP, 4.0)
    assert ratio == pytest.approx(1.0, abs=1e-6)
    assert start == pytest.approx(50e-9 * math.log(10), abs=1e-9)
    assert settle == pytest.approx(20e-9 * math.log(0.2 / 0.04), abs=1e-9)


@pytest.mark.parametrize("bump, settled", [(0.0399, True), (0.0401, False)])
def test_bump_just_inside_and_past_one_percent(bump, settled):
    current = _current(bump=0.0)
    current[(TIME > STEP) & (TIME < STEP + 10e-9)] += bump
    _, _, settle = startup.evaluate(TIME, current, STEP, 4.0)
    assert settle == (0.0 if settled else pytest.approx(9e-9, abs=1e-12))


@pytest.mark.parametrize("operating, started", [(4.0 / 0.9 * 0.9999, True), (4.0 / 0.9 * 1.0001, False)])
def test_start_just_inside_and_past_ninety_percent(operating, started):
    _, start, _ = startup.evaluate(TIME, np.minimum(_current(bump=0.0), 4.0), STEP, operating)
    assert (start is not None) == started


def test_latched_start_reads_as_latched():
    ratio, start, _ = startup.evaluate(TIME, np.full(TIME.size, 1e-6), STEP, 4.0)
    assert ratio < 1e-3 and start is None


def test_a_current_still_moving_fails():
    current = _current()
    current[-1] *= 1.5
    with pytest.raises(MeasureError, match="still moving"):
        startup.evaluate(TIME, current, STEP, 4.0)


@pytest.mark.parametrize("kept, span", [(slice(None, 3000), r"0 to 2\.999e-06 s"),
                                         (slice(2950, None), r"2\.95e-06 to 4e-06 s")])
def test_a_record_short_of_the_step_fails(kept, span):
    with pytest.raises(MeasureError, match=rf"the record \({span}\) does not hold 1e-07 s on both sides "
                                           r"of the step at 3e-06 s"):
        startup.evaluate(TIME[kept], _current()[kept], STEP, 4.0)


def test_no_operating_current_fails():
    with pytest.raises(MeasureError, match="nothing to start"):
        startup.evaluate(TIME, _current(), STEP, 0.0)


def _folder(tmp_path, log):
    rows = [" time idd step"] + [f"{t:.12e} {i:.12e} {STEP:.12e}" for t, i in zip(TIME, _current())]
    (tmp_path / "startup.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_post_reads_the_operating_point_from_the_log(tmp_path):
    folder = _folder(tmp_path, "No. of Data Rows : 1\nop_idd_ma = 4.0\n")
    figures, lines = post.startup(folder, folder / "run.log")
    assert figures["start_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert "90 %" in lines[0]


@pytest.mark.parametrize("log", ["No. of Data Rows : 1\n", "op_idd_ma = four\n"])
def test_post_fails_without_the_operating_point(tmp_path, log):
    folder = _folder(tmp_path, log)
    with pytest.raises(MeasureError):
        post.startup(folder, folder / "run.log")


def test_post_fails_on_a_missing_record(tmp_path):
    (tmp_path / "run.log").write_text("op_idd_ma = 4.0\n")
    with pytest.raises(MeasureError, match="startup.txt"):
        post.startup(tmp_path, tmp_path / "run.log")
