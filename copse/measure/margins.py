# ==============================================================================
# margins.py   saturation margins under the two-tone peak
# ==============================================================================

import pathlib
from dataclasses import dataclass

import numpy as np

from copse.measure import MeasureError, records

DEVICES   = ("xm1", "xm2", "xmp", "xmn0", "xmn1", "xmp0", "xmp1", "xmcd", "xmpr", "xm3r", "xm3", "xm4")
NODES     = ("x", "out")
OPERATING = "margins_op.txt"
RECORD    = "margins_tran.txt"

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
# Least |VDS| - |VDSAT| along the two-tone record, in volts.

SATURATION = 0.0
SINK       = "xm4"
LIMITS     = {SINK: 0.1}


def limit(device):
    return LIMITS.get(device, SATURATION)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Margin:
    device:    str
    vds:       float    # |VDS| at the operating point
    vdsat:     float    # |VDSAT| at the operating point
    dc:        float    # margin at the operating point
    deviation: float    # peak |VDS| change along the record
    peak:      float    # least margin along the record
    limit:     float

    @property
    def saturated(self):
        return self.peak > SATURATION

    @property
    def met(self):
        return self.saturated and self.peak >= self.limit

    @property
    def verdict(self):
        if not self.saturated:
            return "out of saturation"
        if not self.met:
            return f"under its {self.limit:g} V limit"
        return "saturated"


@dataclass(frozen=True)
class Margins:
    devices: dict       # device name to Margin
    swings:  dict       # node name to its peak change along the record
    power:   float      # dBm available per tone


def margin(device, vds, vdsat, record_vds, record_vdsat):
    """Margin of one device from its operating point and its record."""
    record_vds = records.vector(f"{device} vds", record_vds)
    record_vdsat = records.vector(f"{device} vdss", record_vdsat, record_vds.size)
    along = np.abs(record_vds) - np.abs(record_vdsat)
    return Margin(
        device    = device,
        vds       = abs(float(vds)),
        vdsat     = abs(float(vdsat)),
        dc        = abs(float(vds)) - abs(float(vdsat)),
        deviation = float(np.max(np.abs(record_vds - vds))),
        peak      = float(np.min(along)),
        limit     = limit(device),
    )


def least(margins):
    """The margin with the least value on the peak."""
    margins = list(margins)
    if not margins:
        raise MeasureError("no margins to compare")
    return min(margins, key=lambda item: item.peak)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def _columns(devices):
    return [f"{device}_{quantity}" for device in devices for quantity in ("vds", "vdss")]


def evaluate(operating, record, devices=DEVICES):
    """Margins of every device from the operating-point and two-tone records."""
    columns = [*NODES, *_columns(devices)]
    point = records.read(operating, columns)
    if point["x"].size != 1:
        raise MeasureError(f"{operating}: an operating point holds one row, not {point['x'].size}")
    table = records.read(record, [*columns, "pav"])

    power = table["pav"]
    if not np.all(power == power[0]):
        raise MeasureError(f"{record}: pav changes along the record")

    found = {}
    for device in devices:
        found[device] = margin(device, point[f"{device}_vds"][0], point[f"{device}_vdss"][0],
                               table[f"{device}_vds"], table[f"{device}_vdss"])
    swings = {node: float(np.max(np.abs(table[node] - point[node][0]))) for node in NODES}
    return Margins(found, swings, float(power[0]))


def devices(path):
    """The transistors named by the lists that copse build writes for the bench."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no lists of transistors; run copse build")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) < 5 or words[0] != "set" or words[1] not in ("nmos", "pmos") or words[2] != "=" \
                or words[3] != "(" or words[-1] != ")":
            raise MeasureError(f"{path}:{number}: not a list of transistors: {line.strip()[:60]}")
        found[words[1]] = words[4:-1]
    if set(found) != {"nmos", "pmos"} or not found["nmos"]:
        raise MeasureError(f"{path}: needs a list of nmos and one of pmos")
    return tuple(found["nmos"] + found["pmos"])


def read(folder, devices=DEVICES):
    folder = pathlib.Path(folder)
    return evaluate(folder / OPERATING, folder / RECORD, devices)
