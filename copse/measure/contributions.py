# ==============================================================================
# contributions.py   noise factor of each element from ngspice
# ==============================================================================

import math
import pathlib

from copse.measure import MeasureError
from copse.measure.noise import T0

KELVIN   = 273.15
SOURCE   = "rs"
BALANCE  = 1e-6


def _instance(name):
    """onoise_n.xdut.xm1.nsg13_lv_nmos gives xm1, onoise_rs gives rs."""
    path = name[len("onoise_"):].split(".")
    if len(path) == 1:
        return path[0]
    inner = [part for part in path[1:-1] if part != "xdut"]
    return ".".join(inner) or path[-1]


def read(path):
    """Frequency, total output noise and each element's share (V/sqrt(Hz)) of one
    'print all' after a one-point noise analysis."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no noise summary")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not 'name = number': {line.strip()[:60]}") from None
        if not equals or not name.strip():
            raise MeasureError(f"{path}:{number}: not 'name = number': {line.strip()[:60]}")
    for key in ("frequency", "onoise_spectrum"):
        if key not in values:
            raise MeasureError(f"{path}: the summary lacks {key}")

    # an element's total is a name that no other name extends with its parts
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    parts = {name for name in names for other in names
             if other != name and (name.startswith(other + "_") or name.startswith(other + " "))}
    shares = {}
    for name in names:
        if name not in parts:
            shares[_instance(name)] = shares.get(_instance(name), 0.0) + values[name] ** 2
    if SOURCE not in shares:
        raise MeasureError(f"{path}: the summary holds no source resistor {SOURCE}")

    total = values["onoise_spectrum"]
    if not total > 0 or abs(sum(shares.values()) - total ** 2) > BALANCE * total ** 2:
        raise MeasureError(f"{path}: the elements do not add up to the total output noise")
    return values["frequency"], total, {name: math.sqrt(power) for name, power in shares.items()}


def factors(shares, temperature_c):
    """Each element's part of F - 1, with the source referred to 290 K."""
    temperature = temperature_c + KELVIN
    if not temperature > 0:
        raise MeasureError(f"the circuit temperature must lie above 0 K, not {temperature_c} C")
    source = shares[SOURCE] ** 2 * T0 / temperature
    parts = {name: value ** 2 / source for name, value in shares.items() if name != SOURCE}
    return dict(sorted(parts.items(), key=lambda item: -item[1]))


def noise_figure(parts):
    return 10 * math.log10(1 + sum(parts.values()))
