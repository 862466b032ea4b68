# ==============================================================================
# post.py   figures of each bench from its run folder
# ==============================================================================

import math
import os
import pathlib
import re

import numpy as np

from copse import pulse
from copse.measure import MeasureError, contributions as elements, noise, records, reduce, sparams, startup as starts, twotone

POINTS  = 4000
KELVIN  = 273.15
SPAN    = ("s11", "s21", "s12", "s22")
WIDE    = (0.1e9, 10e9)
LOW     = (0.1e6, 100e6)
STEPS   = re.compile(r"^(ip3|p1db|split|contributions)_(\d+)(?:_(\d+))?\.txt$")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def report(figures, lines):
    """Print notes as comments and each figure as 'name = number', a list once a value."""
    for line in lines:
        print(f"# {line}")
    for name, value in figures.items():
        for number in value if isinstance(value, list) else [value]:
            print(f"{name} = {number:.6g}")


def environment(name):
    """A value that signoff sets for a post script."""
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set; run this from a signoff bench")
    return value


def _sparameters(path):
    names = [f"{name}{part}" for name in SPAN for part in "ri"]
    table = records.read(path, ["frequency", *names])
    values = {name: table[f"{name}r"] + 1j * table[f"{name}i"] for name in SPAN}
    return table["frequency"], values


def _runs(folder, bench):
    paths = {}
    for path in pathlib.Path(folder).iterdir():
        match = STEPS.match(path.name)
        if match and match.group(1) == bench:
            paths[path.name] = path
    if not paths:
        raise MeasureError(f"{folder}: the {bench} bench wrote no record")
    return [paths[name] for name in sorted(paths)]


def _constant(table, name, path):
    column = table[name]
    if not np.allclose(column, column[0], rtol=1e-9, atol=0):
        raise MeasureError(f"{path}: {name} changes along the record")
    return float(column[0])


# ------------------------------------------------------------------------------
# sp
# ------------------------------------------------------------------------------

def sp(folder, start, stop):
    folder = pathlib.Path(folder)
    frequency, band = _sparameters(folder / "sp_band.txt")
    figures = {
        "s21_min_db": reduce.worst("s21", frequency, sparams.db(band["s21"]), start, stop),
        "s11_max_db": reduce.worst("s11", frequency, sparams.db(band["s11"]), start, stop),
        "s22_max_db": reduce.worst("s22", frequency, sparams.db(band["s22"]), start, stop),
        "s12_max_db": reduce.worst("s12", frequency, sparams.db(band["s12"]), start, stop),
    }

    inside = records.covers(frequency, start, stop)
    delay = sparams.group_delay(frequency[inside], band["s21"][inside])
    figures["gd_ripple_ps"] = sparams.ripple(delay) * 1e12

    frequency, wide = _sparameters(folder / "sp_wide.txt")
    factor = sparams.mu(wide["s11"], wide["s12"], wide["s21"], wide["s22"])
    figures["mu_min"] = reduce.worst("mu", frequency, factor, *WIDE)
    return figures


def lowband(folder):
    """Greatest |S11| and least mu from 0.1 to 100 MHz, where the bias loops act."""
    frequency, low = _sparameters(pathlib.Path(folder) / "sp_low.txt")
    factor = sparams.mu(low["s11"], low["s12"], low["s21"], low["s22"])
    return {
        "s11_low_max": reduce.worst("s11", frequency, np.abs(low["s11"]), *LOW),
        "mu_low_min":  reduce.worst("mu", frequency, factor, *LOW),
    }


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def noise_figures(folder, start, stop, sigma, temperature_c):
    """NF_mfb and the worst spot NF, each spot value referred to 290 K."""
    table = records.read(pathlib.Path(folder) / "noise_band.txt", ["frequency", "nfdb"])
    factor = noise.refer_to_290(10 ** (table["nfdb"] / 10), temperature_c + KELVIN)
    frequency = table["frequency"]
    return {
        "nf_mfb_db": noise.nf_mfb(frequency, factor, pulse.Doublet(sigma), start, stop),
        "nf_spot_max_db": noise.nf_spot_max(frequency, factor, start, stop),
    }


def noise_route(folder, start, stop, sigma, resistance):
    """NF_mfb from the output PSD and the transfer from the source EMF."""
    folder = pathlib.Path(folder)
    psd = records.read(folder / "route_psd.txt", ["frequency", "psd"])
    gain = records.read(folder / "route_gain.txt", ["frequency", "gain"])
    if psd["frequency"].size != gain["frequency"].size or \
            not np.allclose(psd["frequency"], gain["frequency"], rtol=1e-9, atol=0):
        raise MeasureError(f"{folder}: the noise and ac grids differ")
    return noise.nf_mfb_from_psd(psd["frequency"], psd["psd"], gain["gain"], resistance,
                                 pulse.Doublet(sigma), start, stop)


# ------------------------------------------------------------------------------
# ip3
# ------------------------------------------------------------------------------

def ip3(folder):
    """IIP3 of each pair at its lower level, and the IM3 slope of each product."""
    pairs = {}
    for path in _runs(folder, "ip3"):
        table = records.read(path, ["time", "v(p2)", "f1", "f2", "pav", "span"])
        f1, f2 = _constant(table, "f1", path), _constant(table, "f2", path)
        level, length = _constant(table, "pav", path), _constant(table, "span", path)
        start = table["time"][0]
        result = twotone.two_tone(table["time"], table["v(p2)"], f1, f2, start, length, POINTS)
        pairs.setdefault((f1, f2), []).append((level, result))

    lines, intercepts, slopes = [], [], []
    for (f1, f2), levels in sorted(pairs.items()):
        if len(levels) != 2 or levels[0][0] == levels[1][0]:
            raise MeasureError(f"{folder}: the pair {f1 / 1e9:.2f}/{f2 / 1e9:.2f} GHz needs two levels")
        (low, quiet), (high, loud) = sorted(levels, key=lambda item: item[0])
        first, second, worst = twotone.iip3_pair(low, quiet)
        rise = (twotone.slope(low, quiet.product1, high, loud.product1),
                twotone.slope(low, quiet.product2, high, loud.product2))
        intercepts.append(worst)
        slopes.extend(rise)
        lines.append(f"{f1 / 1e9:.2f}/{f2 / 1e9:.2f} GHz: IIP3 {first:.2f} and {second:.2f} dBm, "
                     f"IM3 slope {rise[0]:.3f} and {rise[1]:.3f}, "
                     f"output {quiet.tone1:.2f} and {quiet.tone2:.2f} dBm at {low:g} dBm")
    return {"iip3_min_dbm": reduce.least(intercepts), "ip3_slope": slopes}, lines


# ------------------------------------------------------------------------------
# p1db
# ------------------------------------------------------------------------------

def compression(inputs, outputs, drop=1.0):
    """Input power where the gain falls drop dB under its value at the least input."""
    inputs = records.increasing("input power", inputs)
    outputs = records.vector("output power", outputs, inputs.size)
    if inputs.size < 3:
        raise MeasureError("compression needs at least three levels")
    gain = outputs - inputs
    target = gain[0] - drop
    for index in range(1, inputs.size):
        if gain[index] <= target:
            share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            return float(inputs[index - 1] + share * (inputs[index] - inputs[index - 1]))
    raise MeasureError(f"the gain falls only {gain[0] - gain.min():.2f} dB up to "
                       f"{inputs[-1]:g} dBm, so the {drop:g} dB point lies above the levels run")


def p1db(folder):
    levels = []
    for path in _runs(folder, "p1db"):
        table = records.read(path, ["time", "v(p2)", "f1", "pav", "span"])
        tone, length = _constant(table, "f1", path), _constant(table, "span", path)
        power = twotone.tone_powers(table["time"], table["v(p2)"], [tone], table["time"][0], length, POINTS)
        levels.append((_constant(table, "pav", path), float(power[0])))
    levels.sort()
    inputs = [level for level, _ in levels]
    outputs = [power for _, power in levels]
    lines = [f"{level:g} dBm in, {power:.2f} dBm out, gain {power - level:.2f} dB" for level, power in levels]
    return {"p1db_in_dbm": compression(inputs, outputs)}, lines


# ------------------------------------------------------------------------------
# Study benches
# ------------------------------------------------------------------------------

def split(folder):
    """IIP3 of the whole, of the core from its output x, and of the stages after it."""
    lines, wholes, cores = [], [], []
    for path in _runs(folder, "split"):
        table = records.read(path, ["time", "v(p2)", "v(xdut.x)", "f1", "f2", "pav", "span"])
        f1, f2 = _constant(table, "f1", path), _constant(table, "f2", path)
        level, length = _constant(table, "pav", path), _constant(table, "span", path)
        start = table["time"][0]
        whole = twotone.iip3_pair(level, twotone.two_tone(table["time"], table["v(p2)"], f1, f2,
                                                          start, length, POINTS))[2]
        core = twotone.iip3_pair(level, twotone.two_tone(table["time"], table["v(xdut.x)"], f1, f2,
                                                         start, length, POINTS))[2]
        stage = twotone.stage_intercept(whole, core)
        wholes.append(whole)
        cores.append(core)
        after = "cancels part of the core's IM3" if stage is None else f"{stage:.2f} dBm"
        lines.append(f"{f1 / 1e9:.2f}/{f2 / 1e9:.2f} GHz: IIP3 {whole:.2f} dBm, core alone {core:.2f} dBm, "
                     f"stages after the core {after}")
    return {"iip3_min_dbm": reduce.least(wholes), "iip3_core_min_dbm": reduce.least(cores)}, lines


def contributions(folder, temperature_c):
    """Each element's part of F - 1 at each frequency of the bench, largest first."""
    figures, lines = {}, []
    for path in _runs(folder, "contributions"):
        frequency, _, shares = elements.read(path)
        parts = elements.factors(shares, temperature_c)
        figure = elements.noise_figure(parts)
        figures[f"nf_{frequency / 1e6:.0f}mhz_db"] = figure
        listed = ", ".join(f"{name} {value:.3f}" for name, value in parts.items() if value >= 0.005)
        lines.append(f"{frequency / 1e9:.2f} GHz: NF {figure:.2f} dB, F - 1 = {sum(parts.values()):.3f}: {listed}")
    return figures, lines


def startup(folder, log):
    """Start-up from zero bias against the operating point, from the run's log."""
    folder = pathlib.Path(folder)
    operating = None
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() == "op_idd_ma":
            try:
                operating = float(value)
            except ValueError:
                raise MeasureError(f"{log}: not a number: {line.strip()[:60]}") from None
    if operating is None:
        raise MeasureError(f"{log}: the run printed no op_idd_ma")
    ratio, start, settle = starts.read(folder / "startup.txt", operating)
    figures = {"start_ratio": ratio, "step_settle_ns": settle * 1e9}
    if start is None:
        lines = [f"the supply current stays at {ratio * operating:.3f} mA against {operating:.3f} mA: latched"]
    else:
        figures["start_90_ns"] = start * 1e9
        lines = [f"the supply current reaches {ratio * operating:.3f} mA against {operating:.3f} mA at the "
                 f"operating point, 90 % of it at {start * 1e9:.1f} ns"]
    return figures, lines
