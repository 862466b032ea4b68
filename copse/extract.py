# ==============================================================================
# extract.py   device tables per corner and the gate noise decision
# ==============================================================================

import concurrent.futures
import math
import os
import pathlib
from dataclasses import dataclass

import jinja2
import numpy as np
from scipy import optimize

from copse import gatenoise, limits, ngspice, units

TEMPLATES = pathlib.Path(__file__).parent / "templates"
EPSILON_0 = 8.8541878128e-12


class ExtractError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    library: str
    model: str
    least_length: float
    greatest_length: float


DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", +1, "cornerMOSlv", "sg13g2_lv_nmos_psp", 0.13e-6, 10e-6),
    "sg13_lv_pmos": Device("sg13_lv_pmos", -1, "cornerMOSlv", "sg13g2_lv_pmos_psp", 0.13e-6, 10e-6),
}

# Resistances of the card that carry their own thermal noise. rsw1 stays: it is
# folded into the drift current and has neither a node nor a noise source.
ZEROED = ("rint", "rvpoly", "rshg", "rgo", "rsh", "rshd", "rbulko", "rwello", "rjunso", "rjundo")

# Operating-point values read from the lone device, M1 of the pair and the runs
SINGLE = ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgg", "cgsol", "cgdol",
          "sid", "sig", "cigid", "vth", "lp_tox", "lp_epsrox")
PAIR   = ("gm", "cgs", "cgsol", "cgdol", "cgb")
CASCODE = ("gm", "gmb")
OP     = ("ids", "gm", "cgs", "cgg", "cgsol", "cgdol", "sid", "sig", "cigid", "rg")

# Tolerances of the second routes
CIN_TOLERANCE   = 0.10
GAMMA_TOLERANCE = 0.05
DELTA_TOLERANCE = 0.10
GM_TOLERANCE    = 0.02
FT_TOLERANCE    = 0.05

COLUMNS = ("vgs", "id", "gm", "gds", "gd0", "cgs", "cgsol", "cgdol", "cgb", "cin", "ft",
           "sid", "sig_1k", "gamma_model", "delta_model", "c_model", "rho", "gamma", "delta", "c")

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

@dataclass
class Setup:
    device: Device
    length: float
    finger_width: float
    fingers: int
    cascode_fingers: int
    library: pathlib.Path
    kit: str
    corners: tuple
    vds: float | None
    step: float
    biases: tuple
    points: int
    start: float
    stop: float
    out: pathlib.Path
    jobs: int
    noise_set: str
    whole_set: bool
    quick: bool

    @property
    def width(self):
        return self.finger_width * self.fingers

    @property
    def cascode_width(self):
        return self.finger_width * self.cascode_fingers

    def vds_at(self, corner):
        return self.vds if self.vds is not None else corner.vdd / 2

    def vgs_at(self, corner):
        start, stop = (0.3, 1.1) if self.quick else (0.2, corner.vdd)
        return np.round(np.arange(start, stop + self.step / 2, self.step), 6)


def _count(name, text, least=1):
    try:
        value = int(text)
    except (TypeError, ValueError):
        raise ExtractError(f"{name} must be a whole number, not {text!r}") from None
    if value < least:
        raise ExtractError(f"{name} must be at least {least}, not {value}")
    return value


def _length(name, text, least, greatest, noun="length"):
    try:
        value = units.parse_with_unit(text)
    except ValueError as error:
        raise ExtractError(f"{name}: {error}") from None
    if value < least * (1 - 1e-9):
        raise ExtractError(f"{name} = {text} is under the kit's least {noun} {units.spice(least)}m")
    if value > greatest * (1 + 1e-9):
        raise ExtractError(f"{name} = {text} is over the model's greatest {noun} {units.spice(greatest)}m")
    return value


def _volts(name, text):
    try:
        value = units.parse(text)
    except ValueError as error:
        raise ExtractError(f"{name}: {error}") from None
    if not 0 < value <= 2.0:
        raise ExtractError(f"{name} = {text} must lie above 0 and at most 2 V")
    return value


def setup(arguments):
    device = DEVICES.get(arguments.device)
    if device is None:
        raise ExtractError(f"unknown device {arguments.device!r} (known: {', '.join(DEVICES)})")
    length = _length("--L", arguments.L, device.least_length, device.greatest_length)
    finger_width = _length("--finger-width", arguments.finger_width, 0.15e-6, 10e-6, "width")
    fingers = _count("--fingers", arguments.fingers)
    try:
        ratio = float(arguments.cascode_ratio)
    except ValueError:
        raise ExtractError(f"--cascode-ratio must be a number, not {arguments.cascode_ratio!r}") from None
    cascode_fingers = round(ratio * fingers)
    if not math.isfinite(ratio) or cascode_fingers < 1:
        raise ExtractError(f"--cascode-ratio {arguments.cascode_ratio} leaves the cascode without a finger")
    jobs = _count("--jobs", arguments.jobs)

    try:
        table = limits.load(arguments.limits)
        kit_name = table.kit
        path, sections = ngspice.library(kit_name, arguments.corners)
    except (limits.LimitsError, ngspice.NgspiceError) as error:
        raise ExtractError(str(error)) from None
    if device.library != arguments.corners:
        raise ExtractError(f"{device.name} is characterised from {device.library}, not {arguments.corners}")

    try:
        chosen = [table.corner(name) for name in arguments.corner] if arguments.corner else list(table.corners)
    except limits.LimitsError as error:
        raise ExtractError(str(error)) from None
    if arguments.quick and not arguments.corner:
        chosen = chosen[:1]
    for corner in chosen:
        if f"mos_{corner.process}" not in sections:
            raise ExtractError(f"corner {corner.name}: {arguments.corners} has no section mos_{corner.process}")

    vds = _volts("--vds", arguments.vds) if arguments.vds is not None else None
    biases = tuple(_volts("--bias", text) for text in arguments.bias.split(","))
    if arguments.quick:
        step, points = 0.1, 4
        biases = (biases[len(biases) // 2],)
    else:
        step, points = 0.01, 20
    if arguments.noise_set not in ("auto", "model", *gatenoise.STATED):
        raise ExtractError(f"unknown noise set {arguments.noise_set!r}")

    return Setup(device, length, finger_width, fingers, cascode_fingers, path, kit_name,
                 tuple(chosen), vds, step, biases, points, 1e9, 20e9,
                 pathlib.Path(arguments.out), jobs, arguments.noise_set, arguments.whole_set,
                 arguments.quick)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def _deck(template, setup, corner, **extra):
    view = dict(device=setup.device.name, model=setup.device.model, pol=setup.device.polarity,
                library=setup.library, section=f"mos_{corner.process}", corner=corner,
                vds=setup.vds_at(corner), width=units.spice(setup.width),
                length=units.spice(setup.length), fingers=setup.fingers,
                cascode_width=units.spice(setup.cascode_width), cascode_fingers=setup.cascode_fingers,
                zeroed=ZEROED, single=SINGLE, pair=PAIR, op=OP)
    view.update(extra)
    return _environment.get_template(template).render(**view)


def _runs(setup, corner):
    check = setup.biases[len(setup.biases) // 2]
    return {
        "sweep": _deck("extract_sweep.spice.j2", setup, corner, vgs=list(setup.vgs_at(corner)),
                       step=setup.step),
        "twoport": _deck("extract_twoport.spice.j2", setup, corner, biases=setup.biases,
                         points=setup.points, start=units.spice(setup.start), stop=units.spice(setup.stop)),
        "checks": _deck("extract_checks.spice.j2", setup, corner, vgs=check, difference=1e-3,
                        ac_frequency=1e9, noise_frequency=2e9),
    }


def run_all(setup):
    """Run every deck, each in its own folder, up to setup.jobs at a time."""
    work = {}
    for corner in setup.corners:
        for kind, text in _runs(setup, corner).items():
            folder = setup.out / "runs" / f"{setup.device.name}_{corner.name}" / kind
            work[(corner.name, kind)] = (folder, text)
    for folder, _ in work.values():
        try:
            ngspice.prepare(folder, setup.kit)
        except ngspice.NgspiceError as error:
            raise ExtractError(str(error)) from None

    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=setup.jobs) as pool:
        futures = {pool.submit(ngspice.run, folder, "deck.spice", text): key
                   for key, (folder, text) in work.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except ngspice.NgspiceError as error:
                failures.append(str(error))
    if failures:
        raise ExtractError("\n".join(sorted(failures)))
    return {key: folder for key, (folder, _) in work.items()}


def _vectors(device, instance, names):
    return [f"@n.{instance}.n{device}[{name}]" for name in names]


def _read(folder, name, columns):
    try:
        return ngspice.read_table(folder / name, columns)
    except ngspice.NgspiceError as error:
        raise ExtractError(str(error)) from None


# ------------------------------------------------------------------------------
# Model of Section II-A
# ------------------------------------------------------------------------------

@dataclass
class Fit:
    vth: float
    saturation_voltage: float
    k: float
    residual_rms: float
    residual_max: float
    gm_rms: float
    points: int

    def rho(self, vgs):
        return (np.asarray(vgs) - self.vth) / self.saturation_voltage

    def error(self, vgs, vds, current):
        """Relative error of the model against the sweep at each VGS."""
        return model_current(vgs, vds, self.vth, self.saturation_voltage, self.k) / np.asarray(current) - 1.0


def model_current(vgs, vds, vth, saturation_voltage, k):
    """Drain current per width of eq. (1), with Vdsat = Vod L esat / (Vod + L esat).

    The printed eq. (5) drops the factor L esat from its numerator; the form here
    is the one that makes eq. (1) continuous at Vdsat.
    """
    overdrive = np.maximum(np.asarray(vgs, dtype=float) - vth, 0.0)
    vds = np.broadcast_to(np.asarray(vds, dtype=float), overdrive.shape)
    vdsat = overdrive * saturation_voltage / (overdrive + saturation_voltage)
    saturated = k * overdrive ** 2 / (overdrive + saturation_voltage)
    triode = 2 * k * (overdrive - vds / 2) * vds / (vds + saturation_voltage)
    return np.where(vds >= vdsat, saturated, triode)


def fit_model(vgs, vds, current, transconductance, vth_guess, margin=0.2):
    """Fit Vth, L esat and k = vsat Cox to the drain current and gm per width.

    The model holds in strong inversion only, so the points from VGS = Vth +
    margin up are fitted; its error below them is reported apart. gm is fitted
    with the current because the bound takes gm from the model's forms, and
    the current alone leaves L esat and vsat poorly separated.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    transconductance = np.asarray(transconductance, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or vgs.shape != transconductance.shape:
        raise ExtractError("the fit needs one current and one gm for each VGS")
    if not all(np.all(np.isfinite(array)) for array in (vgs, current, transconductance)):
        raise ExtractError("the fit was given a value that is not finite")
    chosen = (vgs >= vth_guess + margin) & (current > 0) & (transconductance > 0)
    if np.count_nonzero(chosen) < 4:
        raise ExtractError(f"the fit needs four points from VGS = {vth_guess + margin:.3f} V up, "
                           f"and the sweep has {np.count_nonzero(chosen)}")
    x, y, g = vgs[chosen], current[chosen], transconductance[chosen]

    def residual(parameters):
        vth, saturation_voltage, log_k = parameters
        k = math.exp(log_k)
        slope = model_transconductance(x, vds, vth, saturation_voltage, k)
        return np.concatenate([model_current(x, vds, vth, saturation_voltage, k) / y - 1.0, slope / g - 1.0])

    lower, upper = _fit_bounds(vth_guess)
    best = None
    for guess in (0.2, 0.5, 1.0, 3.0):
        overdrive = x[-1] - vth_guess
        start = (vth_guess, guess, math.log(y[-1] * (overdrive + guess) / overdrive ** 2))
        result = optimize.least_squares(residual, start, bounds=(lower, upper))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ExtractError("the model fit did not converge")
    vth, saturation_voltage, log_k = best.x
    if np.any(np.isclose(best.x, lower, rtol=1e-6)) or np.any(np.isclose(best.x, upper, rtol=1e-6)):
        raise ExtractError(f"the model fit ran to a bound (Vth {vth:.3f} V, L esat {saturation_voltage:.3g} V)")
    error = residual(best.x)
    count = x.size
    return Fit(float(vth), float(saturation_voltage), math.exp(log_k),
               float(np.sqrt(np.mean(error[:count] ** 2))), float(np.max(np.abs(error[:count]))),
               float(np.sqrt(np.mean(error[count:] ** 2))), int(count))


def model_transconductance(vgs, vds, vth, saturation_voltage, k, step=1e-4):
    vgs = np.asarray(vgs, dtype=float)
    return (model_current(vgs + step, vds, vth, saturation_voltage, k)
            - model_current(vgs - step, vds, vth, saturation_voltage, k)) / (2 * step)


def _fit_bounds(vth_guess):
    return [vth_guess - 0.3, 1e-3, -30], [vth_guess + 0.3, 20, 10]


# ------------------------------------------------------------------------------
# Second routes
# ------------------------------------------------------------------------------

@dataclass
class Check:
    name: str
    corner: str
    first: float
    second: float
    tolerance: float

    @property
    def error(self):
        return (self.first - self.second) / self.second

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict}  {self.corner:8s} {self.name:34s} {self.first:.5g} against {self.second:.5g}, "
                f"{100 * self.error:+.2f} % (limit {100 * self.tolerance:.0f} %)")


def compare(name, corner, first, second, tolerance):
    """A check of one figure against its second route; a value that cannot be read fails."""
    try:
        first, second = float(first), float(second)
    except (TypeError, ValueError):
        raise ExtractError(f"{corner} {name}: a route gave no number") from None
    if not (math.isfinite(first) and math.isfinite(second)):
        raise ExtractError(f"{corner} {name}: a route gave a value that is not finite")
    if second == 0:
        raise ExtractError(f"{corner} {name}: the second route gave zero")
    return Check(name, corner, first, second, tolerance)


def checks(setup, corner, folder):
    device = setup.device.name
    single = _vectors(device, "x1", SINGLE)
    pair = _vectors(device, "x2", PAIR)
    cascode = _vectors(device, "x3", CASCODE)
    op = _read(folder, "op.txt", single + pair + cascode)
    ac = _read(folder, "ac.txt", ["cin_ac", "ft_ac"])
    drain = _read(folder, "drain.txt", ["drain_psd"])
    gate = _read(folder, "gate.txt", ["gate_psd"])
    step = _read(folder, "step.txt", ["v-sweep", "drain_current"] + _vectors(device, "x1", ("gm",)))

    value = {name: op[vector][0] for name, vector in zip(SINGLE, single)}
    paired = {name: op[vector][0] for name, vector in zip(PAIR, pair)}
    cin = _cin(paired["cgs"], paired["cgsol"], paired["cgb"], paired["cgdol"], paired["gm"],
               op[cascode[0]][0] + op[cascode[1]][0])

    gm, gm_slope = _slope(folder / "step.txt", step, _vectors(device, "x1", ("gm",))[0])
    output = _read(folder, "output.txt", ["v-sweep", "drain_current"] + _vectors(device, "x1", ("gds",)))
    gds, gds_slope = _slope(folder / "output.txt", output, _vectors(device, "x1", ("gds",))[0])
    zero = _read(folder, "zero.txt", ["v-sweep", "drain_current"] + _vectors(device, "x1", ("gds",)))
    gd0, gd0_slope = _slope(folder / "zero.txt", zero, _vectors(device, "x1", ("gds",))[0], signed=True)
    ft = value["gm"] / (2 * np.pi * (value["cgg"] + value["cgsol"] + value["cgdol"]))

    return [
        compare("Cin, op against .ac", corner.name, cin, ac["cin_ac"][0], CIN_TOLERANCE),
        compare("fT, op against .ac current gain", corner.name, ft, ac["ft_ac"][0], FT_TOLERANCE),
        compare("S_id, op against .noise", corner.name, value["sid"], drain["drain_psd"][0], GAMMA_TOLERANCE),
        compare("S_ig at 2 GHz, op against .noise", corner.name, value["sig"] * (2e9 / 1e3) ** 2,
                gate["gate_psd"][0], DELTA_TOLERANCE),
        compare("gm, op against dID/dVGS", corner.name, gm, gm_slope, GM_TOLERANCE),
        compare("gds, op against dID/dVDS", corner.name, gds, gds_slope, GM_TOLERANCE),
        compare("gd0, op against dID/dVDS at 0", corner.name, gd0, gd0_slope, GM_TOLERANCE),
    ]


def _slope(path, data, name, signed=False):
    """The operating-point value at the middle of a three-point sweep and the
    central difference of the drain current over it."""
    current = data["drain_current"]
    voltage = data["v-sweep"] if signed else np.abs(data["v-sweep"])
    if current.size != 3:
        raise ExtractError(f"{path}: three points expected, {current.size} found")
    order = np.argsort(voltage)
    slope = (current[order][2] - current[order][0]) / (voltage[order][2] - voltage[order][0])
    return data[name][order][1], slope


def _cin(cgs, cgsol, cgb, cgdol, gm1, gm2):
    """Cin = cgs + cgsol + cgb + cgdol (1 + gm1 / gm2).

    gm2 is what the cascode's source presents, gm + gmb, because its bulk sits
    on the substrate, so gm alone would overstate the Miller gain.
    """
    return cgs + cgsol + cgb + cgdol * (1 + gm1 / gm2)


# ------------------------------------------------------------------------------
# Two-port noise
# ------------------------------------------------------------------------------

@dataclass
class TwoPort:
    card: str
    vgs: float
    frequency: np.ndarray
    fmin: np.ndarray
    rn: np.ndarray
    gopt: np.ndarray
    bopt: np.ndarray
    rg: float
    eta: np.ndarray
    eta_without_rg: np.ndarray
    decision: gatenoise.Decision | None = None


def twoport(setup, corner, folder):
    device = setup.device.name
    frequency = np.linspace(setup.start, setup.stop, setup.points)
    results = []
    for card in ("kit", "zero"):
        for index, bias in enumerate(setup.biases):
            op = _read(folder, f"op_{card}_{index}.txt", _vectors(device, "x1", OP))
            value = {name: op[vector][0] for name, vector in zip(OP, _vectors(device, "x1", OP))}
            sp = _read(folder, f"sp_{card}_{index}.txt", ["frequency", "nfmin_db", "rn_ohm", "sopt_re", "sopt_im"])
            if not np.allclose(sp["frequency"], frequency, rtol=1e-6):
                raise ExtractError(f"{folder}: the .sp frequencies are not the ones asked for")
            fmin, rn = gatenoise.refer_to_t0(sp["nfmin_db"], sp["rn_ohm"], corner.kelvin)
            yopt = gatenoise.admittance(sp["sopt_re"] + 1j * sp["sopt_im"])
            rd = value["sid"] / (4 * gatenoise.BOLTZMANN * gatenoise.T0 * value["gm"] ** 2)
            whole = value["cgg"] + value["cgsol"] + value["cgdol"]
            parameters = (frequency, fmin, rn, yopt.real, yopt.imag, rd, value["cgs"])
            try:
                _, eta = gatenoise.normalised_gate_noise(*parameters, value["rg"], whole)
                _, eta_without_rg = gatenoise.normalised_gate_noise(*parameters)
                decision = None
                if card == "zero":
                    if value["rg"] != 0:
                        raise ExtractError(f"{folder}: the zero-resistance copy still shows "
                                           f"rg = {value['rg']:.3g} ohm")
                    decision = gatenoise.decide(*parameters, value["rg"], whole)
            except gatenoise.GateNoiseError as error:
                raise ExtractError(f"{corner.name}, {card} card, VGS = {bias} V: {error}") from None
            result = TwoPort(card, bias, frequency, fmin, rn, yopt.real, yopt.imag,
                             float(value["rg"]), eta, eta_without_rg, decision)
            results.append(result)
    return results


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Result:
    corner: limits.Corner
    table: dict
    fit: Fit
    oxide: float
    checks: list
    twoports: list
    present: bool
    noise: str


def sweep(setup, corner, folder):
    device = setup.device.name
    single = _vectors(device, "x1", SINGLE)
    pair = _vectors(device, "x2", PAIR)
    cascode = _vectors(device, "x3", CASCODE)
    data = _read(folder, "sweep.txt", ["v-sweep"] + single + pair + cascode)
    zero = _read(folder, "zero.txt", ["v-sweep"] + _vectors(device, "x1", ("gds",)))
    vgs = np.abs(data["v-sweep"])
    asked = setup.vgs_at(corner)
    if vgs.size != asked.size or not np.allclose(vgs, asked, atol=1e-6):
        raise ExtractError(f"{folder / 'sweep.txt'}: the sweep does not hold the VGS points asked for")
    if not np.allclose(np.abs(zero["v-sweep"]), vgs, atol=1e-6):
        raise ExtractError(f"{folder / 'zero.txt'}: the VDS = 0 sweep does not match the first")

    value = {name: data[vector] for name, vector in zip(SINGLE, single)}
    paired = {name: data[vector] for name, vector in zip(PAIR, pair)}
    microns = setup.width * 1e6
    temperature = corner.kelvin
    gd0 = zero[_vectors(device, "x1", ("gds",))[0]]

    table = {
        "vgs":    vgs,
        "id":     value["ids"] / microns,
        "gm":     value["gm"] / microns,
        "gds":    value["gds"] / microns,
        "gd0":    gd0 / microns,
        "cgs":    value["cgs"] / microns,
        "cgsol":  value["cgsol"] / microns,
        "cgdol":  value["cgdol"] / microns,
        "cgb":    value["cgb"] / microns,
        "cin":    _cin(paired["cgs"], paired["cgsol"], paired["cgb"], paired["cgdol"],
                       paired["gm"], data[cascode[0]] + data[cascode[1]]) / microns,
        "ft":     value["gm"] / (2 * np.pi * (value["cgg"] + value["cgsol"] + value["cgdol"])),
        "sid":    value["sid"] / microns,
        "sig_1k": value["sig"] / microns,
        "gamma_model": gatenoise.gamma(value["sid"], gd0, temperature),
        "delta_model": gatenoise.delta(value["sig"], gd0, value["cgs"], temperature),
        "c_model": np.abs(value["cigid"]),
    }
    oxide = EPSILON_0 * value["lp_epsrox"][0] / value["lp_tox"][0]
    vth = float(np.median(np.abs(value["vth"])))
    fit = fit_model(vgs, setup.vds_at(corner), table["id"] * 1e6, table["gm"] * 1e6, vth)
    table["rho"] = fit.rho(vgs)
    return table, fit, oxide


def choose_noise(setup, table, present):
    """Fill gamma, delta and c from the model or from a stated set."""
    name = setup.noise_set
    if name == "auto":
        name = "model" if present else "long-channel"
    if name == "model":
        if not present:
            raise ExtractError("--noise-set model: the model shows no induced gate noise to take delta and c from")
        table["gamma"], table["delta"], table["c"] = table["gamma_model"], table["delta_model"], table["c_model"]
        return "model (PSP operating point)"
    stated = gatenoise.STATED[name]
    count = table["vgs"].size
    table["delta"] = np.full(count, stated.delta)
    table["c"] = np.full(count, stated.c)
    if setup.whole_set:
        table["gamma"] = np.full(count, stated.gamma)
        return f"{name}, whole set ({stated.source})"
    table["gamma"] = table["gamma_model"]
    return f"{name} for delta and c ({stated.source}), gamma from the model"


def _write(path, lines):
    """Write to a temporary name and rename, so that a failed run leaves no half table."""
    path = pathlib.Path(path)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)


def write_table(path, header, table):
    lines = [f"# {key} = {value}" for key, value in header.items()]
    lines.append(",".join(COLUMNS))
    for row in zip(*(table[name] for name in COLUMNS)):
        lines.append(",".join(f"{value:.6e}" for value in row))
    _write(path, lines)


HEADER = ("device", "corner", "temp_c", "vdd", "length", "finger_width", "fingers", "vsat")


def read_table(path):
    """Read a table of write_table: its header as a dict and its columns as arrays."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractError(f"{path}: cannot read the table ({error.strerror})") from None
    header, names, rows = {}, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if not equals:
                raise ExtractError(f"{path}:{number}: a header line is not 'key = value'")
            header[key.strip()] = value.strip()
        elif names is None:
            names = line.strip().split(",")
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise ExtractError(f"{path}:{number}: the table lacks the columns {', '.join(missing)}")
        else:
            words = line.split(",")
            if len(words) != len(names):
                raise ExtractError(f"{path}:{number}: {len(words)} values under {len(names)} names")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ExtractError(f"{path}:{number}: not a row of numbers") from None
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise ExtractError(f"{path}: the header lacks {', '.join(missing)}")
    if len(rows) < 2:
        raise ExtractError(f"{path}: the table holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: the table holds a value that is not finite")
    return header, {name: data[:, names.index(name)] for name in COLUMNS}


def write_twoports(path, twoports):
    lines = ["card,vgs,rg,frequency,nfmin_290_db,rn_290,gopt,bopt,eta,eta_without_rg"]
    for result in twoports:
        for values in zip(result.frequency, result.fmin, result.rn, result.gopt, result.bopt,
                          result.eta, result.eta_without_rg):
            frequency, fmin, rn, gopt, bopt, eta, raw = values
            lines.append(f"{result.card},{result.vgs:.4g},{result.rg:.4g},{frequency:.6e},"
                         f"{10 * np.log10(fmin):.6e},{rn:.6e},{gopt:.6e},{bopt:.6e},{eta:.6e},{raw:.6e}")
    _write(path, lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--device", required=True, help=f"device to characterise ({', '.join(DEVICES)})")
    parser.add_argument("--L", required=True, help="gate length with its unit, such as 0.13u")
    parser.add_argument("--corners", required=True, help="corner library of the kit, such as cornerMOSlv")
    parser.add_argument("--limits", default="signoff/lna.limits.toml",
                        help="specification table whose corners are run (default: %(default)s)")
    parser.add_argument("--corner", action="append", default=[],
                        help="run only this corner of the table; may be repeated")
    parser.add_argument("--finger-width", default="5u", help="finger width (default: %(default)s)")
    parser.add_argument("--fingers", default="2", help="fingers of the device (default: %(default)s)")
    parser.add_argument("--cascode-ratio", default="0.5",
                        help="cascode fingers per input finger for Cin (default: %(default)s)")
    parser.add_argument("--vds", help="fixed |VDS| of the sweep in V (default: half the corner's supply)")
    parser.add_argument("--bias", default="0.5,0.6,0.7",
                        help="|VGS| points of the two-port noise runs in V; the middle one holds "
                             "the second-route checks (default: %(default)s)")
    parser.add_argument("--noise-set", default="auto",
                        help="delta and c: auto, model, " + ", ".join(gatenoise.STATED)
                             + " (default: auto, the model where it shows induced gate noise)")
    parser.add_argument("--whole-set", action="store_true", help="take gamma from the stated set too")
    parser.add_argument("--jobs", default="2", help="ngspice runs at a time (default: %(default)s)")
    parser.add_argument("--out", default="build/extract", help="folder of the tables (default: %(default)s)")
    parser.add_argument("--quick", action="store_true",
                        help="first corner only, VGS 0.3 to 1.1 V in 0.1 V steps, one bias, four frequencies")


def main(arguments):
    chosen = setup(arguments)
    chosen.out.mkdir(parents=True, exist_ok=True)
    folders = run_all(chosen)

    results = []
    for corner in chosen.corners:
        table, fit, oxide = sweep(chosen, corner, folders[(corner.name, "sweep")])
        found = checks(chosen, corner, folders[(corner.name, "checks")])
        ports = twoport(chosen, corner, folders[(corner.name, "twoport")])
        decisions = [port.decision.present for port in ports if port.decision]
        if all(decisions):
            present = True
        elif not any(decisions):
            present = False
        else:
            raise ExtractError(f"corner {corner.name}: induced gate noise shows at some biases only")
        noise = choose_noise(chosen, table, present)
        results.append(Result(corner, table, fit, oxide, found, ports, present, noise))

    lines = report(chosen, results)
    device = chosen.device.name
    for result in results:
        corner = result.corner
        header = {
            "command":            command_line(arguments),
            "device":             device,
            "written_by":         "copse extract; currents, conductances, capacitances and PSDs per um "
                                  "of width, SI units otherwise; c = j|c|",
            "corner":             corner.name,
            "library":            f"{chosen.library.name} mos_{corner.process}",
            "temp_c":             f"{corner.temp:g}",
            "vdd":                f"{corner.vdd:g}",
            "vds":                f"{chosen.vds_at(corner):g}",
            "length":             f"{chosen.length:.6g}",
            "finger_width":       f"{chosen.finger_width:.6g}",
            "fingers":            f"{chosen.fingers}",
            "cascode_fingers":    f"{chosen.cascode_fingers}",
            "vth":                f"{result.fit.vth:.6g}",
            "saturation_voltage": f"{result.fit.saturation_voltage:.6g}",
            "vsat":               f"{result.fit.k / result.oxide:.6g}",
            "fit_rms_id":         f"{result.fit.residual_rms:.4g}",
            "fit_rms_gm":         f"{result.fit.gm_rms:.4g}",
            "gate_noise":         "present" if result.present else "absent",
            "noise_set":          result.noise,
        }
        write_table(chosen.out / f"{device}_{corner.name}.csv", header, result.table)
        write_twoports(chosen.out / f"{device}_{corner.name}_twoport.csv", result.twoports)
    _write(chosen.out / f"{device}_report.txt", lines)
    print("\n".join(lines))

    failed = [check for result in results for check in result.checks if not check.passed]
    if failed:
        print(f"copse extract: {len(failed)} second-route check(s) failed")
        return 1
    return 0


def _spread(count, shown=5):
    return sorted(set(np.linspace(0, count - 1, min(count, shown)).round().astype(int)))


def command_line(arguments):
    """The command that wrote a table, with every option that was set."""
    words = ["copse extract"]
    for option, value in (("--device", arguments.device), ("--L", arguments.L), ("--corners", arguments.corners),
                          ("--limits", arguments.limits), ("--finger-width", arguments.finger_width),
                          ("--fingers", arguments.fingers), ("--cascode-ratio", arguments.cascode_ratio),
                          ("--vds", arguments.vds), ("--bias", arguments.bias), ("--noise-set", arguments.noise_set)):
        if value is not None:
            words.append(f"{option} {value}")
    words += [f"--corner {name}" for name in arguments.corner]
    words += [flag for flag, on in (("--whole-set", arguments.whole_set), ("--quick", arguments.quick)) if on]
    return " ".join(words)


def report(setup, results):
    device = setup.device.name
    lines = [f"copse extract {device} L = {units.spice(setup.length)}m, "
             f"{setup.fingers} x {units.spice(setup.finger_width)}m, {setup.library.name}", ""]
    lines.append("Model of Section II-A")
    for result in results:
        fit = result.fit
        vsat = fit.k / result.oxide
        esat = fit.saturation_voltage / setup.length
        lines.append(f"  {result.corner.name:8s} Vth {fit.vth:.4f} V  L esat {fit.saturation_voltage:.4f} V  "
                     f"esat {esat:.4g} V/m  vsat {vsat:.4g} m/s  mu {2 * vsat / esat:.4g} m2/Vs  "
                     f"residual of ID rms {100 * fit.residual_rms:.2f} % max {100 * fit.residual_max:.2f} %, "
                     f"of gm rms {100 * fit.gm_rms:.2f} %, over {fit.points} points")
        table = result.table
        error = fit.error(table["vgs"], setup.vds_at(result.corner), table["id"] * 1e6)
        at = ", ".join(f"{100 * np.interp(bias, table['vgs'], error):+.1f} % at {bias:g} V" for bias in setup.biases)
        lines.append(f"  {'':8s} model against the sweep: {at}")
    lines += ["", "Tables at the bias points (per um of width)",
              f"  {'corner':8s} {'|VGS|':>5s} {'ID uA':>8s} {'gm uS':>8s} {'gds uS':>7s} {'gd0 uS':>7s} "
              f"{'cgs fF':>7s} {'cgsol':>6s} {'cgdol':>6s} {'cgb':>6s} {'Cin fF':>7s} {'fT GHz':>7s} "
              f"{'gamma':>6s} {'delta':>6s} {'|c|':>6s} {'rho':>6s}"]
    for result in results:
        table = result.table
        for bias in setup.biases:
            row = int(np.argmin(np.abs(table["vgs"] - bias)))
            value = {name: table[name][row] for name in COLUMNS}
            lines.append(f"  {result.corner.name:8s} {value['vgs']:5.2f} {1e6 * value['id']:8.2f} "
                         f"{1e6 * value['gm']:8.1f} {1e6 * value['gds']:7.1f} {1e6 * value['gd0']:7.1f} "
                         f"{1e15 * value['cgs']:7.3f} {1e15 * value['cgsol']:6.3f} {1e15 * value['cgdol']:6.3f} "
                         f"{1e15 * value['cgb']:6.3f} {1e15 * value['cin']:7.3f} {value['ft'] / 1e9:7.1f} "
                         f"{value['gamma_model']:6.3f} {value['delta_model']:6.3f} {value['c_model']:6.3f} "
                         f"{value['rho']:6.3f}")
    lines += ["", "Induced gate noise (zero-resistance copy); eta from the operating point is",
              "(gm/gd0)^2 delta (1 - |c|^2) / (5 gamma) of the table row"]
    for result in results:
        table = result.table
        for port in result.twoports:
            if port.decision:
                row = int(np.argmin(np.abs(table["vgs"] - port.vgs)))
                alpha = table["gm"][row] / table["gd0"][row]
                expected = (alpha ** 2 * table["delta_model"][row] * (1 - table["c_model"][row] ** 2)
                            / (5 * table["gamma_model"][row]))
                lines.append(f"  {result.corner.name:8s} |VGS| {port.vgs:.3g} V  {port.decision.summary()}; "
                             f"eta from the operating point {expected:.4g}")
        lines.append(f"  {result.corner.name:8s} gamma, delta, c: {result.noise}")
    lines += ["", "Two-port noise referred to 290 K, kit card against zero-resistance copy",
              f"  {'corner':8s} {'|VGS|':>5s} {'f GHz':>6s} {'Fmin-1 kit':>10s} {'zero':>9s} "
              f"{'Gopt kit mS':>11s} {'zero':>7s} {'eta kit':>8s} {'no rg':>7s} {'zero':>7s}"]
    for result in results:
        kit = {port.vgs: port for port in result.twoports if port.card == "kit"}
        for port in result.twoports:
            if port.card != "zero":
                continue
            card = kit[port.vgs]
            for index in _spread(port.frequency.size):
                lines.append(f"  {result.corner.name:8s} {port.vgs:5.2f} {port.frequency[index] / 1e9:6.1f} "
                             f"{card.fmin[index] - 1:10.4g} {port.fmin[index] - 1:9.4g} "
                             f"{1e3 * card.gopt[index]:11.4g} {1e3 * port.gopt[index]:7.4g} "
                             f"{card.eta[index]:8.4f} {card.eta_without_rg[index]:7.4f} {port.eta[index]:7.4f}")
        rg = sorted({port.rg for port in result.twoports if port.card == "kit"})
        lines.append(f"  {result.corner.name:8s} kit card gate resistance {', '.join(f'{value:.3g}' for value in rg)} ohm")
    lines += ["", "Second routes"]
    for result in results:
        lines += [f"  {check.line()}" for check in result.checks]
    return lines
