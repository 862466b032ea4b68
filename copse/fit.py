# ==============================================================================
# fit.py   series-L shunt-C network and its gap to the bound
# ==============================================================================

import math
import pathlib
from dataclasses import dataclass

import numpy as np
import optuna
from scipy import optimize

from copse import bound, extract, gatenoise, limits, pulse as pulses, spec as specs, units

NETWORKS = ("seriesL-shuntC",)

# Points of the frequency grid while searching; the reported figures use the
# bound's 20,001.
SEARCH_POINTS = 4001
REPORT_POINTS = 20001


class FitError(Exception):
    pass


@dataclass
class Network:
    la: float
    cb: float
    whole: float            # NF of eq. (36) over the pulse spectrum, dB
    band: float             # the same over the band, dB
    gain: float             # the integral of eq. (40) without (gm Rload)^2
    binding: bool           # Cb sits on Cin + Cpad


# ------------------------------------------------------------------------------
# Eq. (36) to (40)
# ------------------------------------------------------------------------------

def noise_factor(device, omega, rs, la, cb):
    """F(w) of eq. (36), F = 1 + F1 + F2, taken from eq. (17) with Xa = w La and
    Bb = w Cb, where Cb is the whole capacitance at the gate.

    As printed, eq. (38) carries a spurious gm in its denominator, eq. (39) lacks
    gd0, and both take the correlated gate noise with the sign that the analysis
    notes correct.
    """
    omega = np.asarray(omega, dtype=float)
    return bound.noise_factor(device, omega, rs, omega * la, omega * cb)


def noise_figure(pulse, device, rs, la, cb, band=None, points=REPORT_POINTS):
    low, high = pulse.support()
    if band is not None:
        low, high = max(low, band[0]), min(high, band[1])
    omega = pulses.grid(low, high, points)
    inverse = pulses.weighted(pulse, omega, 1 / noise_factor(device, omega, rs, la, cb))
    return 10 * math.log10(1 / inverse)


def gain(pulse, rs, la, cb, points=REPORT_POINTS):
    """The integral of eq. (40), G = (gm Rload)^2 times this."""
    omega = pulses.grid(*pulse.support(), points)
    return pulses.weighted(pulse, omega, 1 / ((1 - omega ** 2 * la * cb) ** 2 + (omega * rs * cb) ** 2))


def least_cb(device, cpad):
    """Eq. (37) with the gate's whole load: Cb >= Cin + Cpad."""
    return device.cin + cpad


def check(device, la, cb, cpad):
    """Refuse a network that the gate cannot carry."""
    if not la >= 0:
        raise FitError(f"La = {units.spice(la)}H is negative")
    least = least_cb(device, cpad)
    if cb < least:
        raise FitError(f"Cb = {units.spice(cb)}F needs a negative shunt Cm: the gate already holds "
                       f"Cin + Cpad = {units.spice(least)}F")


# ------------------------------------------------------------------------------
# Optimisation
# ------------------------------------------------------------------------------

def start(device, rs, band, cpad):
    """La and Cb that best match the bound's Xa_opt and Bb_opt over the band."""
    omega = pulses.grid(band[0], band[1], 201)
    best = bound.optimum(device, omega, rs)
    la = float(np.sum(omega * best.xa) / np.sum(omega ** 2))
    cb = float(np.sum(omega * best.bb) / np.sum(omega ** 2))
    return max(la, 0.0), max(cb, least_cb(device, cpad))


def optimise(pulse, device, rs, band, cpad, points=SEARCH_POINTS):
    """SLSQP on eq. (36) from the bound's reactances, subject to eq. (37)."""
    least = least_cb(device, cpad)
    la, cb = start(device, rs, band, cpad)
    scale = np.array([1e-9, 1e-12])

    def objective(x):
        return noise_figure(pulse, device, rs, x[0] * scale[0], x[1] * scale[1], points=points)

    result = optimize.minimize(objective, np.array([la, cb]) / scale, method="SLSQP",
                               bounds=[(0.0, None), (least / scale[1], None)],
                               options={"ftol": 1e-12, "maxiter": 500})
    if not result.success:
        raise FitError(f"SLSQP did not converge ({result.message})")
    # the bounds hold to rounding only
    la, cb = max(float(result.x[0] * scale[0]), 0.0), max(float(result.x[1] * scale[1]), least)
    return evaluate(pulse, device, rs, band, cpad, la, cb)


def evaluate(pulse, device, rs, band, cpad, la, cb):
    check(device, la, cb, cpad)
    return Network(la, cb, noise_figure(pulse, device, rs, la, cb),
                   noise_figure(pulse, device, rs, la, cb, band), gain(pulse, rs, la, cb),
                   bool(math.isclose(cb, least_cb(device, cpad), rel_tol=1e-6)))


def search(header, table, pulse, rs, band, cpad, power, span, trials, seed):
    """TPE over rho (and over the power from P / (1 + span) to P (1 + span)), SLSQP inside."""
    points = bound.devices(header, table, power)
    rhos = [point.rho for point in points]
    low, high = min(rhos), max(rhos)

    def objective(trial):
        rho = trial.suggest_float("rho", low, high)
        watts = trial.suggest_float("power", power / (1 + span), power * (1 + span), log=True) if span else power
        try:
            point = bound.devices(header, table, watts, rho)[0]
        except bound.BoundError:
            return math.inf
        return optimise(pulse, point.device, rs, band, cpad).whole

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
    study.optimize(objective, n_trials=trials)
    if not math.isfinite(study.best_value):
        raise FitError("no trial found a device inside the table's range")
    rho = study.best_params["rho"]
    watts = study.best_params.get("power", power)
    return bound.devices(header, table, watts, rho)[0], watts, study


# ------------------------------------------------------------------------------
# S11 of the fitted La
# ------------------------------------------------------------------------------

def input_reflection(la, resistance, conductance, capacitance, omega, rs):
    """S11 of La with its series resistance ahead of a shunt R and C at the gate."""
    impedance = resistance + 1j * omega * la + 1 / (conductance + 1j * omega * capacitance)
    return np.abs((impedance - rs) / (impedance + rs))


def best_reflection(la, resistance, omega, rs):
    """The least worst-band S11 that any shunt R and C give, as (dB, R, C)."""
    def worst(x):
        conductance, capacitance = math.exp(x[0]), math.exp(x[1])
        return float(np.max(input_reflection(la, resistance, conductance, capacitance, omega, rs)))

    best = None
    for conductance in (1 / 20.0, 1 / 50.0, 1 / 200.0):
        for capacitance in (100e-15, 500e-15, 2e-12):
            result = optimize.minimize(worst, [math.log(conductance), math.log(capacitance)],
                                       method="Nelder-Mead", options={"xatol": 1e-6, "fatol": 1e-9,
                                                                      "maxiter": 2000})
            if best is None or result.fun < best.fun:
                best = result
    return 20 * math.log10(best.fun), 1 / math.exp(best.x[0]), math.exp(best.x[1])


# ------------------------------------------------------------------------------
# Paper's example
# ------------------------------------------------------------------------------

PAPER = dict(gm=7.7e-3, cgs=104e-15, la=29.8e-9, cb=286e-15, rho=0.1, power=1e-3)


def paper_example(pulse, rs, band):
    """The design example of Section IV, with gd0 from eq. (6) and (7) at rho.

    Each stated set is fitted with both signs of the correlated gate noise. The
    printed (Bb + Bc) of eq. (31) is the classical (Bb - Bc) with c negated,
    because c enters everywhere else as |c|^2.
    """
    rho = PAPER["rho"]
    gd0 = PAPER["gm"] * (1 + rho) ** 2 / (1 + rho / 2)
    lines = [f"Paper's example: gm {PAPER['gm'] * 1e3:g} mS, Cgs {PAPER['cgs'] * 1e15:g} fF, rho {rho:g}, "
             f"P {PAPER['power'] * 1e3:g} mW, gd0 {gd0 * 1e3:.3f} mS from eq. (6) and (7), Cb >= Cgs",
             f"  the paper gives La {PAPER['la'] * 1e9:g} nH and Cb {PAPER['cb'] * 1e15:g} fF, and no gamma, "
             f"delta or c for it"]
    for name, stated in gatenoise.STATED.items():
        for sign, correlation in (("classical Bb - Bc", stated.c), ("printed Bb + Bc", -stated.c)):
            device = bound.Device(PAPER["gm"], gd0, PAPER["cgs"], PAPER["cgs"], stated.gamma, stated.delta,
                                  correlation)
            given = evaluate(pulse, device, rs, band, 0.0, PAPER["la"], PAPER["cb"])
            fitted = optimise(pulse, device, rs, band, 0.0, points=REPORT_POINTS)
            optimum, _ = bound.noise_figure(pulse, device, rs)
            lines.append(f"  {name:13s} {sign:17s} NF_opt {optimum:.3f} dB; at the paper's La and Cb "
                         f"NF {given.whole:.3f} dB; fitted La {fitted.la * 1e9:.2f} nH, Cb {fitted.cb * 1e15:.1f} fF, "
                         f"NF {fitted.whole:.3f} dB")
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--net", default="seriesL-shuntC", help=f"network ({', '.join(NETWORKS)})")
    bound.add_pulse_arguments(parser, sigma="0.1592n")
    parser.add_argument("--rload", default="50", help="load of eq. (40) in ohm, for G in dB (default: %(default)s)")
    parser.add_argument("--power", default="3m", help="power of the input device (default: %(default)s)")
    parser.add_argument("--power-span", default="0",
                        help="also search the power from P / (1 + span) to P (1 + span) (default: %(default)s)")
    parser.add_argument("--rho", help="hold rho here in place of the search")
    parser.add_argument("--sweep", action="store_true", help="fit at every row of the table and print the gap")
    parser.add_argument("--la", help="evaluate this La in place of the fit (with --cb and --rho)")
    parser.add_argument("--cb", help="evaluate this whole gate capacitance Cb (with --la and --rho)")
    parser.add_argument("--cpad", help="pad capacitance at the gate (default: the spec's offchip pad)")
    parser.add_argument("--trials", default="40", help="TPE trials, a count (default: %(default)s)")
    parser.add_argument("--seed", default="1", help="seed of the TPE sampler (default: %(default)s)")
    bound.add_table_arguments(parser)
    parser.add_argument("--paper-example", action="store_true", help="print the paper's example and stop")


def _number(name, text, with_unit=False, zero=False):
    try:
        value = units.parse_with_unit(text) if with_unit else units.parse(text)
    except ValueError as error:
        raise FitError(f"{name}: {error}") from None
    if value < 0 or (value == 0 and not zero):
        raise FitError(f"{name} must be {'zero or ' if zero else ''}positive, not {text}")
    return value


def _count(name, text, least):
    try:
        value = int(text)
    except ValueError:
        raise FitError(f"{name} must be a whole number, not {text!r}") from None
    if value < least:
        raise FitError(f"{name} must be at least {least}")
    return value


def main(arguments):
    if arguments.net not in NETWORKS:
        raise FitError(f"unknown network {arguments.net!r} (known: {', '.join(NETWORKS)})")
    try:
        pulse = bound.make_pulse(arguments.pulse, arguments.sigma, arguments.f0, arguments.f1, arguments.f2)
        design = specs.load(arguments.spec)
        table_of_limits = limits.load(arguments.limits)
    except (bound.BoundError, specs.SpecError, limits.LimitsError) as error:
        raise FitError(str(error)) from None
    rs = _number("--rs", arguments.rs)
    rload = _number("--rload", arguments.rload)
    band = (2 * math.pi * design.sections["band"]["start"], 2 * math.pi * design.sections["band"]["stop"])

    if arguments.paper_example:
        print("\n".join(paper_example(pulse, rs, band)))
        return 0

    power = _number("--power", arguments.power, with_unit=True)
    span = _number("--power-span", arguments.power_span, zero=True)
    cpad = design.sections["offchip"]["pad"] if arguments.cpad is None else \
        _number("--cpad", arguments.cpad, with_unit=True, zero=True)
    trials = _count("--trials", arguments.trials, 1)
    seed = _count("--seed", arguments.seed, 0)

    given = arguments.la is not None or arguments.cb is not None
    if given and (arguments.la is None or arguments.cb is None or arguments.rho is None):
        raise FitError("--la and --cb go together, with --rho for the device")

    try:
        path = (pathlib.Path(arguments.table) if arguments.table is not None
                else bound.extracted_table(arguments.tables, arguments.device, arguments.corner, arguments.limits))
        header, table = extract.read_table(path)
        if arguments.rho is not None:
            point = bound.devices(header, table, power, _number("--rho", arguments.rho))[0]
            watts, study = power, None
        elif arguments.sweep:
            point, watts, study = None, power, None
        else:
            point, watts, study = search(header, table, pulse, rs, band, cpad, power, span, trials, seed)
    except (extract.ExtractError, bound.BoundError) as error:
        raise FitError(str(error)) from None

    lines = [f"copse fit {arguments.net}: {header['device']} at {header['corner']} ({path}), Rs {rs:g} ohm, "
             f"Cpad {cpad * 1e15:g} fF, {pulse.name}"]
    if arguments.sweep:
        lines += sweep(header, table, pulse, rs, band, cpad, power, rload)
        print("\n".join(lines))
        return 0

    device = point.device
    if given:
        network = evaluate(pulse, device, rs, band, cpad, _number("--la", arguments.la, with_unit=True, zero=True),
                           _number("--cb", arguments.cb, with_unit=True))
        how = "given network"
    else:
        network = optimise(pulse, device, rs, band, cpad)
        network = evaluate(pulse, device, rs, band, cpad, network.la, network.cb)
        how = "SLSQP" + (f" inside {trials} TPE trials, seed {seed}" if study else " at the given rho")

    whole, _ = bound.noise_figure(pulse, device, rs)
    inside, _ = bound.noise_figure(pulse, device, rs, band)
    offchip = design.sections["offchip"]
    resistance = 2 * math.pi * offchip["la_q_frequency"] * network.la / offchip["la_q"]
    s11, shunt_r, shunt_c = best_reflection(network.la, resistance, pulses.grid(band[0], band[1], 201), rs)
    _, greatest = table_of_limits.row("s11")

    lines += [
        f"device: rho {point.rho:.4g}, VGS {point.vgs:.3f} V, W {point.width * 1e6:.1f} um, P {watts * 1e3:.4g} mW, "
        f"gm {device.gm * 1e3:.3g} mS, cgs {device.cgs * 1e15:.1f} fF, Cin {device.cin * 1e15:.1f} fF ({how})",
        f"La {network.la * 1e9:.3f} nH, Cb {network.cb * 1e15:.1f} fF, Cm = Cb - Cin - Cpad "
        f"{max(network.cb - device.cin - cpad, 0.0) * 1e15:.1f} fF" + ("; Cb >= Cin + Cpad binds" if network.binding else ""),
        f"NF of eq. (36): {network.whole:.4f} dB over the whole spectrum, {network.band:.4f} dB from "
        f"{band[0] / 2e9 / math.pi:g} to {band[1] / 2e9 / math.pi:g} GHz",
        f"G of eq. (40) = (gm Rload)^2 x {network.gain:.4g}, {_decibels(device.gm * rload, network.gain):.2f} dB "
        f"with Rload {rload:g} ohm",
        f"gap to NF_opt of eq. (24) at the same device: {network.whole - whole:.4f} dB over the whole spectrum "
        f"(NF_opt {whole:.4f} dB), {network.band - inside:.4f} dB in the band (NF_opt {inside:.4f} dB)",
        f"S11 with La's series {resistance:.3g} ohm (Q {offchip['la_q']:g} at {offchip['la_q_frequency'] / 1e9:g} GHz): "
        f"best worst-band {s11:.2f} dB, with a shunt {shunt_r:.4g} ohm and {shunt_c * 1e15:.4g} fF at the gate",
    ]
    if s11 > greatest:
        lines.append(f"  this misses the s11 row ({greatest:g} dB), so La can only be a starting point for sizing")
    else:
        lines.append(f"  this meets the s11 row ({greatest:g} dB); the shunt R it needs adds noise that eq. (36) "
                     f"leaves out")
    print("\n".join(lines))
    return 0


def _decibels(voltage_gain, integral):
    return 10 * math.log10(voltage_gain ** 2 * integral)


def sweep(header, table, pulse, rs, band, cpad, power, rload):
    lines = [f"Fit at each row of the table against NF_opt of eq. (24), over the band; G of eq. (40) "
             f"and (28) with Rload {rload:g} ohm",
             f"  {'rho':>6s} {'VGS':>5s} {'W um':>7s} {'Cin fF':>7s} {'La nH':>8s} {'Cb fF':>8s} {'Cm fF':>8s} "
             f"{'NF':>7s} {'NF_opt':>7s} {'gap dB':>7s} {'G dB':>6s} {'G_opt':>6s}"]
    for point in bound.devices(header, table, power):
        network = optimise(pulse, point.device, rs, band, cpad)
        network = evaluate(pulse, point.device, rs, band, cpad, network.la, network.cb)
        optimum, best = bound.noise_figure(pulse, point.device, rs, band)
        _, whole = bound.noise_figure(pulse, point.device, rs)
        voltage = point.device.gm * rload
        lines.append(f"  {point.rho:6.3f} {point.vgs:5.2f} {point.width * 1e6:7.1f} {point.device.cin * 1e15:7.1f} "
                     f"{network.la * 1e9:8.2f} {network.cb * 1e15:8.1f} "
                     f"{max(network.cb - point.device.cin - cpad, 0.0) * 1e15:8.1f} {network.band:7.4f} {optimum:7.4f} "
                     f"{network.band - optimum:7.4f} {_decibels(voltage, network.gain):6.2f} "
                     f"{_decibels(voltage, bound.network_gain(pulse, whole)):6.2f}")
    return lines
