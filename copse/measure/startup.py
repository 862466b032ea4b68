# ==============================================================================
# startup.py   start-up and supply-step settling from a record
# ==============================================================================

import numpy as np

from copse.measure import MeasureError, records

SPAN    = 100e-9        # averaged before the step and at the end
SETTLED = 0.01          # band of the settling after the step
RISEN   = 0.9           # share of the operating point's current that counts as started


def _mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the record holds fewer than 2 points from {start:.6g} to {stop:.6g} s")
    return float(np.mean(values[inside]))


def evaluate(time, current, step, operating):
    """Settled current over the operating point's, the time to reach 90 % of the
    operating point's, and the settling time after the supply step."""
    time = records.increasing("time", time)
    current = records.vector("supply current", current, time.size)
    if not operating > 0:
        raise MeasureError(f"the operating point draws {operating} mA, so there is nothing to start")
    if not time[0] < step - SPAN or not step + 2 * SPAN < time[-1]:
        raise MeasureError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not hold "
                           f"{SPAN:.6g} s on both sides of the step at {step:.6g} s")

    before = _mean(time, current, step - SPAN, step)
    risen = np.nonzero(current >= RISEN * operating)[0]
    start = float(time[risen[0]]) if risen.size else None

    final = _mean(time, current, time[-1] - SPAN, time[-1])
    after = time > step
    outside = np.nonzero(after & (np.abs(current - final) > SETTLED * abs(final)))[0]
    settle = float(time[outside[-1]] - step) if outside.size else 0.0
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError("the supply current is still moving at the end of the record")
    return before / operating, start, settle


def read(path, operating):
    table = records.read(path, ["time", "idd", "step"])
    step = table["step"]
    if not np.all(step == step[0]):
        raise MeasureError(f"{path}: the step time changes along the record")
    return evaluate(table["time"], table["idd"], float(step[0]), operating)
