# ==============================================================================
# bound.py   optimum-network noise figure of eq. (24)
# ==============================================================================

import argparse
import contextlib
import io
import math
import os
import pathlib
import tempfile
from dataclasses import dataclass

import numpy as np

from copse import extract, gatenoise, limits, ngspice, pulse as pulses, spec as specs, units

BOLTZMANN = gatenoise.BOLTZMANN
T0        = gatenoise.T0

# A table's widths hold from the device it was extracted on up to the largest
# array the spec loader accepts, 1000 fingers.
MOST_FINGERS = 1000

# Gate length of the tables that make extract writes
EXTRACTION_LENGTH = "0.13u"


class BoundError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One input device: absolute small-signal values and noise coefficients."""
    gm: float
    gd0: float
    cgs: float
    cin: float
    gamma: float
    delta: float
    c: float
    temperature: float = T0

    @property
    def omega_t(self):
        return self.gm / self.cgs

    @property
    def alpha(self):
        return self.gm / self.gd0


# ------------------------------------------------------------------------------
# Noise of Section II-B
# ------------------------------------------------------------------------------

def drain_noise(device):
    """S_id of eq. (10)."""
    return 4 * BOLTZMANN * device.temperature * device.gamma * device.gd0


def gate_noise(device, omega):
    """S_ig of eq. (11), with the intrinsic Cgs."""
    return (4 * BOLTZMANN * device.temperature * device.delta
            * (np.asarray(omega) * device.cgs) ** 2 / (5 * device.gd0))


def correlation_susceptance(device, omega):
    """Bc of eq. (14)."""
    return np.asarray(omega) * device.cgs * device.alpha * device.c * math.sqrt(device.delta / (5 * device.gamma))


def input_noise(device, omega, rs, xa, bb):
    """S_vir of eq. (17), the internal noise referred to the source EMF.

    The correlated part of the gate noise is taken with the sign that gives the
    classical Bopt = -w Cgs (1 - alpha |c| sqrt(delta / 5 gamma)), so it enters
    as (Bb - Bc); the printed (Bb + Bc) gives the opposite sign of Bopt.
    """
    uncorrelated = gate_noise(device, omega) * (1 - device.c ** 2)
    referred = drain_noise(device) / device.gm ** 2
    susceptance = np.asarray(bb) - correlation_susceptance(device, omega)
    return (uncorrelated * (rs ** 2 + np.asarray(xa) ** 2)
            + ((1 - xa * susceptance) ** 2 + (rs * susceptance) ** 2) * referred)


def noise_factor(device, omega, rs, xa, bb):
    """F(w) of a 290 K source behind the network Xa, Bb."""
    return 1 + input_noise(device, omega, rs, xa, bb) / (4 * BOLTZMANN * T0 * rs)


# ------------------------------------------------------------------------------
# Optimum network, eq. (19) to (26)
# ------------------------------------------------------------------------------

@dataclass
class Optimum:
    omega: np.ndarray
    region: np.ndarray      # 1 or 2, eq. (25) and (26)
    xa: np.ndarray
    bb: np.ndarray
    factor: np.ndarray      # noise factor F(w)
    gain: np.ndarray        # |v_gs / v|^2
    geq: np.ndarray
    beq: np.ndarray
    network: np.ndarray     # Bb less the gate's own w Cin


def optimum(device, omega, rs):
    """The network that minimises F at every frequency (the Xa > 0 branch)."""
    omega = np.asarray(omega, dtype=float)
    uncorrelated = gate_noise(device, omega) * (1 - device.c ** 2)
    referred = drain_noise(device) / device.gm ** 2
    ratio = uncorrelated / referred                      # Gamma of eq. (23)
    first = ratio * rs ** 2 >= 1                         # eq. (25)

    # Omega_2: Rs^2 + Xa^2 = Rs / sqrt(Gamma) and Bb - Bc = Xa / (Rs^2 + Xa^2)
    with np.errstate(divide="ignore", invalid="ignore"):
        span = np.where(first, rs ** 2, rs / np.sqrt(ratio))
    xa = np.sqrt(np.maximum(span - rs ** 2, 0.0))
    bb = xa / span + correlation_susceptance(device, omega)
    factor = noise_factor(device, omega, rs, xa, bb)

    gain = 1 / ((1 - xa * bb) ** 2 + (rs * bb) ** 2)
    geq = rs / span
    beq = bb - omega * device.cgs - xa / span
    return Optimum(omega, np.where(first, 1, 2), xa, bb, factor, gain, geq, beq, bb - omega * device.cin)


def single_tone(device, omega0):
    """Eq. (29), with the device's noise at its own temperature."""
    return 1 + device.temperature / T0 * omega0 / device.omega_t * math.sqrt(
        4 * device.delta * device.gamma / 5 * (1 - device.c ** 2))


def crossover(device, rs):
    """The angular frequency above which eq. (25) holds."""
    per_omega = (gate_noise(device, 1.0) * (1 - device.c ** 2)) / (drain_noise(device) / device.gm ** 2)
    if per_omega <= 0:
        return math.inf
    return 1 / (rs * math.sqrt(per_omega))


def slope(device):
    """lambda of eq. (32), so that F - 1 = lambda w in Omega_2."""
    return device.temperature / T0 / device.omega_t * math.sqrt(4 * device.delta * device.gamma / 5
                                                                * (1 - device.c ** 2))


def brickwall_exact(slope_value, omega1, omega2):
    """Eq. (32)."""
    return slope_value * (omega2 - omega1) / math.log((slope_value * omega2 + 1) / (slope_value * omega1 + 1))


def brickwall_approximate(slope_value, omega1, omega2):
    """Eq. (33)."""
    return slope_value * (omega2 - omega1) / math.log(omega2 / omega1)


def omega_t_model(rho, vsat, length):
    """Eq. (27) as it follows from eq. (6) and (8): 3 (vsat / L) (1 + rho/2) rho / (1 + rho)^2.

    The printed form carries 3/4 in place of 3.
    """
    return 3 * vsat / length * (1 + rho / 2) * rho / (1 + rho) ** 2


def model_forms(power, vdd, rho, vsat, length, saturation_voltage):
    """gm, gd0 and Cgs of eq. (6) to (8); saturation_voltage is L esat."""
    scale = 2 * power / (vdd * saturation_voltage)
    esat = saturation_voltage / length
    gm = scale * (1 + rho / 2) / (rho * (1 + rho))
    gd0 = scale * (1 + rho) / rho
    cgs = 2 / 3 * power / (vdd * vsat * esat) * (1 + rho) / rho ** 2
    return gm, gd0, cgs


# ------------------------------------------------------------------------------
# Noise figure of a pulse
# ------------------------------------------------------------------------------

def noise_figure(pulse, device, rs, band=None, points=20001):
    """NF_opt of eq. (24) in dB over the pulse's support or over a band (rad/s)."""
    low, high = pulse.support()
    if band is not None:
        low, high = max(low, band[0]), min(high, band[1])
        if not high > low:
            raise BoundError("the band holds none of the pulse")
    omega = pulses.grid(low, high, points)
    if not device.delta > 0:
        raise BoundError("the bound needs induced gate noise (delta > 0): without it Xa_opt is infinite "
                         "and NF_opt tends to 0 dB")
    best = optimum(device, omega, rs)
    if not np.all(np.isfinite(best.factor)):
        raise BoundError("the optimum network gave a noise factor that is not finite")
    inverse = pulses.weighted(pulse, omega, 1 / best.factor)
    return 10 * math.log10(1 / inverse), best


def network_gain(pulse, best):
    """The integral of eq. (28) without (gm Rload)^2."""
    return pulses.weighted(pulse, best.omega, best.gain)


# ------------------------------------------------------------------------------
# Devices from an extraction table
# ------------------------------------------------------------------------------

@dataclass
class Point:
    rho: float
    vgs: float
    width: float
    device: Device


def devices(header, table, power, rho=None, noise_set=None):
    """Devices drawing ID = power / VDD, at each table row with rho > 0 or at one rho."""
    vdd = float(header["vdd"])
    temperature = float(header["temp_c"]) + 273.15
    unit = float(header["finger_width"]) * 1e6
    least = unit * int(header["fingers"])
    most = unit * MOST_FINGERS
    current = power / vdd

    rows = table["rho"] > 0
    if np.count_nonzero(rows) < 2:
        raise BoundError("the table holds fewer than two rows with rho > 0")
    column = {name: values[rows] for name, values in table.items()}
    order = np.argsort(column["rho"])
    column = {name: values[order] for name, values in column.items()}
    if rho is not None:
        if not column["rho"][0] <= rho <= column["rho"][-1]:
            raise BoundError(f"rho {rho} lies outside the table's {column['rho'][0]:.4g} to {column['rho'][-1]:.4g}")
        column = {name: np.array([np.interp(rho, column["rho"], values)]) for name, values in column.items()}

    gamma, delta, c = column["gamma"], column["delta"], column["c"]
    if noise_set is not None:
        stated = gatenoise.STATED[noise_set]
        delta, c = np.full_like(delta, stated.delta), np.full_like(c, stated.c)

    points = []
    for index, density in enumerate(column["id"]):
        width = current / density
        if not least <= width <= most:
            continue
        points.append(Point(float(column["rho"][index]), float(column["vgs"][index]), width * 1e-6,
                            Device(width * column["gm"][index], width * column["gd0"][index],
                                   width * column["cgs"][index], width * column["cin"][index],
                                   float(gamma[index]), float(delta[index]), float(c[index]), temperature)))
    if not points:
        lowest = current / column["id"].max() if column["id"].max() > 0 else math.inf
        raise BoundError(f"a power of {units.spice(power)}W is outside the table's range: it needs widths from "
                         f"{lowest:.4g} um up, and the table holds {least:g} to {most:g} um "
                         f"({header['fingers']} to {MOST_FINGERS} fingers of {unit:g} um)")
    return points


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_pulse_arguments(parser, sigma=None):
    parser.add_argument("--pulse", default="doublet", help="doublet, tone or brickwall (default: %(default)s)")
    parser.add_argument("--sigma", default=sigma, help="sigma of the doublet with its unit, such as 0.1592n"
                        + (" (default: %(default)s)" if sigma else ""))
    parser.add_argument("--f0", help="frequency of the tone, such as 1.5g")
    parser.add_argument("--f1", help="lower edge of the brickwall, such as 0.8g")
    parser.add_argument("--f2", help="upper edge of the brickwall, such as 2.8g")
    parser.add_argument("--rs", default="50", help="source resistance in ohm (default: %(default)s)")


def add_table_arguments(parser):
    parser.add_argument("--corner", default="tt", help="corner of the extraction table (default: %(default)s)")
    parser.add_argument("--device", default="sg13_lv_nmos", help="device of the table (default: %(default)s)")
    parser.add_argument("--tables", default="build/extract",
                        help="folder of the extraction tables, filled by copse extract when the table is "
                             "missing (default: %(default)s)")
    parser.add_argument("--table", help="a table written elsewhere, in place of the folder's")
    parser.add_argument("--spec", default="specs/uwb_rx.toml",
                        help="spec of the band and the off-chip network (default: %(default)s)")
    parser.add_argument("--limits", default="signoff/lna.limits.toml",
                        help="specification table of the corners and of the s11 row (default: %(default)s)")


def table_path(folder, device, corner):
    """Where copse extract, and so make extract, writes the table of a device at a corner."""
    return pathlib.Path(folder) / f"{device}_{corner}.csv"


def extracted_table(folder, device, corner, limits_path):
    """The folder's table of a device at a corner, extracted first when it is missing.

    The extraction runs in a scratch folder and only its tables are moved in, so
    a failed run leaves no table behind.
    """
    path = table_path(folder, device, corner)
    if path.is_file():
        return path
    if device not in extract.DEVICES:
        raise BoundError(f"{path}: no extraction table, and copse extract knows no device {device!r}")
    words = ["--device", device, "--L", EXTRACTION_LENGTH, "--corners", extract.DEVICES[device].library,
             "--corner", corner, "--limits", str(limits_path), "--jobs", "2"]
    print(f"copse: {path} is missing, so copse extract {' '.join(words[:8])} runs first", flush=True)

    parser = argparse.ArgumentParser(prog="copse extract")
    extract.add_arguments(parser)
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="extract-", dir=path.parent) as scratch:
        arguments = parser.parse_args(words + ["--out", scratch])
        report = io.StringIO()
        try:
            with contextlib.redirect_stdout(report):
                status = extract.main(arguments)
        except (extract.ExtractError, ngspice.NgspiceError, limits.LimitsError) as error:
            raise BoundError(f"the extraction of {device} at {corner} failed: {error}") from None
        if status != 0:
            failed = [line.strip() for line in report.getvalue().splitlines() if line.strip().startswith("FAIL")]
            raise BoundError(f"the extraction of {device} at {corner} failed its second-route checks, so no "
                             f"table is written: {'; '.join(failed) or 'see copse extract'}")
        written = table_path(scratch, device, corner)
        twoport = written.with_name(f"{device}_{corner}_twoport.csv")
        os.replace(twoport, path.with_name(twoport.name))
        os.replace(written, path)
    return path


def add_arguments(parser):
    add_pulse_arguments(parser)
    parser.add_argument("--power", required=True, help="power of the input device, ID VDD, such as 3m")
    parser.add_argument("--rho", help="evaluate at this rho only, in place of the sweep")
    parser.add_argument("--noise-set", help="delta and c from a stated set (" + ", ".join(gatenoise.STATED)
                        + ") in place of the table's")
    add_table_arguments(parser)


def _value(name, text, with_unit=True):
    if text is None:
        raise BoundError(f"{name} is needed")
    try:
        value = units.parse_with_unit(text) if with_unit else units.parse(text)
    except ValueError as error:
        raise BoundError(f"{name}: {error}") from None
    if not value > 0:
        raise BoundError(f"{name} must be positive, not {text}")
    return value


def make_pulse(kind, sigma=None, f0=None, f1=None, f2=None):
    """A pulse from the texts of its options, each with its unit."""
    if kind == "doublet":
        return pulses.Doublet(_value("--sigma", sigma))
    if kind == "tone":
        return pulses.Tone(2 * math.pi * _value("--f0", f0))
    if kind == "brickwall":
        try:
            return pulses.Brickwall(2 * math.pi * _value("--f1", f1), 2 * math.pi * _value("--f2", f2))
        except pulses.PulseError as error:
            raise BoundError(str(error)) from None
    raise BoundError(f"unknown pulse {kind!r} (known: doublet, tone, brickwall)")


def main(arguments):
    pulse = make_pulse(arguments.pulse, arguments.sigma, arguments.f0, arguments.f1, arguments.f2)
    rs = _value("--rs", arguments.rs, with_unit=False)
    power = _value("--power", arguments.power)
    rho = None if arguments.rho is None else _value("--rho", arguments.rho, with_unit=False)
    if arguments.noise_set is not None and arguments.noise_set not in gatenoise.STATED:
        raise BoundError(f"unknown noise set {arguments.noise_set!r}")
    try:
        design = specs.load(arguments.spec)
    except specs.SpecError as error:
        raise BoundError(str(error)) from None
    band = (2 * math.pi * design.sections["band"]["start"], 2 * math.pi * design.sections["band"]["stop"])

    path = (pathlib.Path(arguments.table) if arguments.table is not None
            else extracted_table(arguments.tables, arguments.device, arguments.corner, arguments.limits))
    try:
        header, table = extract.read_table(path)
    except extract.ExtractError as error:
        raise BoundError(str(error)) from None
    points = devices(header, table, power, rho, arguments.noise_set)

    results = []
    for point in points:
        whole, best = noise_figure(pulse, point.device, rs)
        inside, _ = noise_figure(pulse, point.device, rs, band)
        results.append((point, whole, inside, network_gain(pulse, best)))
    chosen = min(results, key=lambda result: result[1])
    banded = min(results, key=lambda result: result[2])

    print_report(arguments.noise_set, header, path, pulse, rs, power, band, results, chosen, banded)
    return 0


def print_report(noise_set, header, path, pulse, rs, power, band, results, chosen, banded):
    vdd = float(header["vdd"])
    lines = [f"copse bound: {header['device']} at {header['corner']} ({path}), {header['temp_c']} C, "
             f"ID {1e3 * power / vdd:.4g} mA at {vdd:g} V, Rs {rs:g} ohm",
             f"gamma, delta, c: {noise_set or header.get('noise_set', 'the table')}"]
    if isinstance(pulse, pulses.Doublet):
        lines.append(f"doublet sigma {pulse.sigma * 1e9:.4g} ns: {100 * pulse.fraction(*band):.1f} % of its energy "
                     f"lies from {band[0] / 2e9 / math.pi:g} to {band[1] / 2e9 / math.pi:g} GHz")

    lines += ["", "NF_opt of eq. (24) against rho; K is the integral of eq. (28), G_opt = (gm Rload)^2 K",
              f"  {'rho':>6s} {'VGS':>5s} {'W um':>8s} {'gm mS':>7s} {'cgs fF':>7s} {'Cin fF':>7s} "
              f"{'fT GHz':>7s} {'f_x GHz':>8s} {'whole dB':>9s} {'band dB':>8s} {'K':>8s}"]
    for point, whole, inside, gain in results:
        device = point.device
        lines.append(f"  {point.rho:6.3f} {point.vgs:5.2f} {point.width * 1e6:8.1f} {device.gm * 1e3:7.2f} "
                     f"{device.cgs * 1e15:7.1f} {device.cin * 1e15:7.1f} {device.omega_t / 2e9 / math.pi:7.1f} "
                     f"{crossover(device, rs) / 2e9 / math.pi:8.1f} {whole:9.4f} {inside:8.4f} {gain:8.4g}")

    point, whole, inside, gain = chosen
    device = point.device
    lines += ["",
              f"lowest NF_opt over the whole spectrum: {whole:.4f} dB at rho {point.rho:.4g} "
              f"(VGS {point.vgs:.3f} V, W {point.width * 1e6:.1f} um)",
              f"lowest NF_opt from {band[0] / 2e9 / math.pi:g} to {band[1] / 2e9 / math.pi:g} GHz: "
              f"{banded[2]:.4f} dB at rho {banded[0].rho:.4g} (VGS {banded[0].vgs:.3f} V)",
              f"at rho {point.rho:.4g}: NF_opt {whole:.4f} dB over the whole spectrum and {inside:.4f} dB in the band, "
              f"K {gain:.4g}, gm {device.gm * 1e3:.3g} mS",
              f"  fT = gm / (2 pi cgs) {device.omega_t / 2e9 / math.pi:.4g} GHz; eq. (27) of the fitted model "
              f"{omega_t_model(point.rho, float(header['vsat']), float(header['length'])) / 2e9 / math.pi:.4g} GHz",
              f"  crossover of eq. (25) at {crossover(device, rs) / 2e9 / math.pi:.4g} GHz; Omega_1 lies above it"]

    frequency = np.round(np.arange(0.2, 4.01, 0.2), 6) * 1e9
    best = optimum(device, 2 * math.pi * frequency, rs)
    lines += ["", "Optimum network at that rho, Xa > 0 branch (eq. (19) to (22)), with Bb the whole gate",
              "susceptance, Bb - w Cin what the network adds, and Geq, Beq of eq. (30) and (31)",
              f"  {'f GHz':>6s} {'region':>6s} {'Xa ohm':>9s} {'Bb mS':>8s} {'net mS':>8s} {'Geq mS':>8s} "
              f"{'Beq mS':>8s} {'F dB':>7s}"]
    for index, value in enumerate(frequency):
        lines.append(f"  {value / 1e9:6.1f} {best.region[index]:6d} {best.xa[index]:9.2f} {best.bb[index] * 1e3:8.4f} "
                     f"{best.network[index] * 1e3:8.4f} {best.geq[index] * 1e3:8.4f} {best.beq[index] * 1e3:8.4f} "
                     f"{10 * math.log10(best.factor[index]):7.4f}")
    print("\n".join(lines))
