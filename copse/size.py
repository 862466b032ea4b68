# ==============================================================================
# size.py   ngspice-in-the-loop search over a candidate of the block
# ==============================================================================

import concurrent.futures
import copy
import csv
import math
import pathlib
import shutil
import tomllib
from dataclasses import dataclass, field

import optuna

from copse import bench, limits as limiting, netlist, ngspice, spec as specs, units
from copse.measure import MeasureError, margins, post, records, reduce, twotone

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"


class SizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Margins and conditions
# ------------------------------------------------------------------------------
# Allowances for extraction and mismatch over the locked rows, in the rows' units

MARGINS = {
    "s21":    1.0,
    "s11":    1.5,
    "nf_mfb": 0.4,
    "iip3":   1.0,
    "idd":    0.3,
}

# Every trial runs three locked corners and fast-hot at 1.32 V, the condition
# that sets the IDD reserve; the two-tone runs at ss_hot only. With headroom,
# the saturation margins on the -35 dBm peak also run at ss_hot, fast-hot 1.32 V
# and slow-cold, the conditions that bound the stack.
SMALL    = ("op", "sp", "noise")
CONDITIONS = (
    ("tt",        "tt",      {},               SMALL),
    ("ss_hot",    "ss_hot",  {},               SMALL + ("ip3", "margins")),
    ("ff_cold",   "ff_cold", {},               SMALL),
    ("fast_hot",  "ff_cold", {"temp": 85.0},   SMALL + ("margins",)),
    ("slow_cold", "ss_hot",  {"temp": -40.0},  ("margins",)),
)
TWO_TONE   = "ss_hot"

# A bench of the block needs under 60 MB; a transient whose step collapses
# grows past a gigabyte, so each run is capped and such a trial fails.
MEMORY     = 512 * 2 ** 20

# The first direct Newton step of .op can meet a singular matrix at the
# DC-blocked feedback node, which ngspice then clears by gmin stepping; starting
# with gmin stepping reaches the same point without the warning.
OPTIONS    = ("noopiter",)
OBJECTIVES = ("iip3", "nf_mfb")

# A varied key's last part fixes how it is drawn
STEPS = {
    "length":       5e-9,
    "finger_width": 10e-9,
}
LOGARITHMIC = ("resistance", "capacitance", "la")


def conditions(limits, headroom=True):
    """The trial conditions as (name, corner, benches)."""
    chosen = []
    for name, corner, changes, benches in CONDITIONS:
        if not headroom:
            benches = tuple(bench for bench in benches if bench != "margins")
        if not benches:
            continue
        base = limits.corner(corner)
        chosen.append((name, limiting.Corner(name, base.process, changes.get("vdd", base.vdd),
                                             changes.get("temp", base.temp), base.res, base.cap), benches))
    return chosen


# ------------------------------------------------------------------------------
# Attempts
# ------------------------------------------------------------------------------

@dataclass
class Attempt:
    name: str
    candidate: str
    objective: str
    seed: int
    trials: int
    batch: int
    vary: dict
    fixed: dict = field(default_factory=dict)
    headroom: bool = True
    start: bool = False


def _whole(where, key, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizeError(f"{where}: {key} = {value!r} must be a whole number of at least {least}")
    return value


def _bounds(where, key, value):
    if not isinstance(value, list) or len(value) != 2:
        raise SizeError(f"{where}.vary.{key} = {value!r}: must be [least, greatest]")
    if key.endswith(".fingers"):
        low, high = (_whole(f"{where}.vary", key, bound, 1) for bound in value)
    else:
        try:
            low, high = (units.parse(bound) for bound in value)
        except (TypeError, ValueError) as error:
            raise SizeError(f"{where}.vary.{key}: {error}") from None
    if not low < high:
        raise SizeError(f"{where}.vary.{key}: the least value must lie under the greatest")
    return low, high


def load_attempts(path):
    """Every [[attempt]] of an attempts file, by name."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SizeError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})") from None

    attempts = {}
    for index, entry in enumerate(data.get("attempt", [])):
        where = f"{path}: attempt {entry.get('name', index + 1)}"
        known = {"name", "candidate", "objective", "seed", "trials", "batch", "vary", "fixed", "headroom", "start"}
        unknown = sorted(set(entry) - known)
        if unknown:
            raise SizeError(f"{where}: unknown key {unknown[0]!r}")
        missing = [key for key in ("name", "candidate", "objective", "seed", "trials", "vary") if key not in entry]
        if missing:
            raise SizeError(f"{where}: missing {', '.join(missing)}")
        if entry["objective"] not in OBJECTIVES:
            raise SizeError(f"{where}: objective {entry['objective']!r} is not one of {', '.join(OBJECTIVES)}")
        vary = entry["vary"]
        if not isinstance(vary, dict) or not vary:
            raise SizeError(f"{where}: vary must be a table of at least one key")
        fixed = entry.get("fixed", {})
        if not isinstance(fixed, dict):
            raise SizeError(f"{where}: fixed must be a table")
        headroom, start = entry.get("headroom", True), entry.get("start", False)
        for key, value in (("headroom", headroom), ("start", start)):
            if not isinstance(value, bool):
                raise SizeError(f"{where}: {key} = {value!r} must be true or false")
        attempts[entry["name"]] = Attempt(
            name=entry["name"], candidate=entry["candidate"], objective=entry["objective"],
            seed=_whole(where, "seed", entry["seed"], 0), trials=_whole(where, "trials", entry["trials"], 1),
            batch=_whole(where, "batch", entry.get("batch", 1), 1),
            vary={key: _bounds(where, key, value) for key, value in vary.items()}, fixed=fixed,
            headroom=headroom, start=start)
    if not attempts:
        raise SizeError(f"{path}: no [[attempt]] is given")
    return attempts


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def _spice(value):
    return value if isinstance(value, (int, str)) else units.spice(value)


def apply(data, candidate, values):
    """A copy of the raw spec with each 'instance.key' or 'offchip.key' set."""
    data = copy.deepcopy(data)
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == candidate]
    if len(entries) != 1:
        raise SizeError(f"the spec holds no candidate named {candidate!r}")
    entry = entries[0]
    for key, value in values.items():
        owner, _, name = key.partition(".")
        if not name:
            raise SizeError(f"{key!r} must name an instance and a key, as m1.fingers")
        if key in ("offchip.la", "offchip.iref"):
            entry[name] = _spice(value)
            continue
        table = entry.get(owner)
        if not isinstance(table, dict) or name not in table:
            raise SizeError(f"{candidate} has no {key}")
        table[name] = _spice(value)
    return data


def starting_point(design, attempt):
    """The candidate's own value of each varied key, which must lie inside its bounds."""
    cell = design.cell(attempt.candidate)
    values = {}
    for key, (low, high) in attempt.vary.items():
        owner, _, name = key.partition(".")
        if owner == "offchip":
            own = getattr(cell, name, None)
            value = own if own is not None else design.sections["offchip"][name]
        else:
            value = cell[owner][name]
        if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
            raise SizeError(f"attempt {attempt.name}: {key} of {attempt.candidate} "
                            f"({value:g}) lies outside its bounds")
        values[key] = value
    return values


def suggest(trial, vary):
    """One value for each varied key, on its grid."""
    values = {}
    for key, (low, high) in vary.items():
        name = key.rpartition(".")[2]
        if isinstance(low, int):
            values[key] = trial.suggest_int(key, low, high)
        elif name in STEPS:
            step = STEPS[name]
            low, high = math.ceil(low / step - 1e-6) * step, math.floor(high / step + 1e-6) * step
            values[key] = round(trial.suggest_float(key, low, high, step=step) / step) * step
        else:
            values[key] = trial.suggest_float(key, low, high, log=name in LOGARITHMIC)
    return values


# ------------------------------------------------------------------------------
# Figures of one point
# ------------------------------------------------------------------------------

def two_tone(folder):
    """IIP3 at the lower level (least pair) and the slopes of the pairs run at two levels."""
    levels = {}
    for path in sorted(pathlib.Path(folder).glob("ip3_*.txt")):
        table = records.read(path, ["time", "v(p2)", "f1", "f2", "pav", "span"])
        f1, f2 = float(table["f1"][0]), float(table["f2"][0])
        level, length = float(table["pav"][0]), float(table["span"][0])
        result = twotone.two_tone(table["time"], table["v(p2)"], f1, f2, table["time"][0], length, post.POINTS)
        levels.setdefault((f1, f2), []).append((level, result))
    if not levels:
        raise MeasureError(f"{folder}: the ip3 bench wrote no record")

    intercepts, slopes = [], []
    for runs in levels.values():
        runs.sort(key=lambda item: item[0])
        low, quiet = runs[0]
        intercepts.append(twotone.iip3_pair(low, quiet)[2])
        for high, loud in runs[1:]:
            slopes += [twotone.slope(low, quiet.product1, high, loud.product1),
                       twotone.slope(low, quiet.product2, high, loud.product2)]
    if not slopes:
        raise MeasureError(f"{folder}: no pair ran at two levels, so the IM3 slope is unknown")
    return reduce.least(intercepts), slopes


def supply_current(output):
    for line in output.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() == "idd_ma":
            try:
                return float(value)
            except ValueError:
                raise MeasureError(f"op printed a garbled supply current: {line.strip()[:60]}") from None
    raise MeasureError("the op bench printed no idd_ma")


def headroom(folder, devices):
    """The least margin over the limit of each device, and the sink's margin, in volts."""
    found = margins.read(folder, devices)
    worst = reduce.least([item.peak - item.limit for item in found.devices.values()])
    return {"headroom_v": worst}


def measure(folder, kit, cell, files, chosen, band, sigma, jobs, devices=None):
    """Figures of a netlist at every condition, as {condition: {figure: value}}."""
    start, stop = band
    tasks = [(name, condition, bench_name) for name, condition, benches in chosen for bench_name in benches]
    params = {"ip3": {"loud": 1}}

    def task(item):
        name, condition, bench_name = item
        where = pathlib.Path(folder) / f"{name}_{bench_name}"
        run, output = bench.run(where, kit, bench_name, cell, files, condition, params.get(bench_name),
                                MEMORY, OPTIONS)
        if bench_name == "op":
            return {"idd_ma": supply_current(output)}
        if bench_name == "sp":
            figures = post.sp(run, start, stop)
            return {key: figures[key] for key in ("s21_min_db", "s11_max_db", "mu_min")}
        if bench_name == "noise":
            return {"nf_mfb_db": post.noise_figures(run, start, stop, sigma, condition.temp)["nf_mfb_db"]}
        if bench_name == "margins":
            return headroom(run, devices)
        intercept, slopes = two_tone(run)
        return {"iip3_dbm": intercept, "slope_min": min(slopes), "slope_max": max(slopes)}

    figures = {name: {} for name, _, _ in chosen}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for item, result in zip(tasks, pool.map(task, tasks)):
            figures[item[0]].update(result)
    return figures


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def targets(limits, headroom=True):
    """Each hard constraint as (figure, 'least' or 'greatest', value), margins included;
    headroom_v is each device's least margin on the peak over its own limit."""
    def bound(row, side):
        least, greatest = limits.row(row)
        value = least if side == "least" else greatest
        if value is None:
            raise SizeError(f"{limits.path}: row {row} has no {'min' if side == 'least' else 'max'}")
        return value

    goals = {
        "s21_min_db": ("least",    bound("s21", "least") + MARGINS["s21"]),
        "s11_max_db": ("greatest", bound("s11", "greatest") - MARGINS["s11"]),
        "nf_mfb_db":  ("greatest", bound("nf_mfb", "greatest") - MARGINS["nf_mfb"]),
        "idd_ma":     ("greatest", bound("idd", "greatest") - MARGINS["idd"]),
        "mu_min":     ("least",    bound("stability", "least")),
        "iip3_dbm":   ("least",    bound("iip3", "least") + MARGINS["iip3"]),
        "slope_min":  ("least",    bound("ip3_slope", "least")),
        "slope_max":  ("greatest", bound("ip3_slope", "greatest")),
    }
    if headroom:
        goals["headroom_v"] = ("least", 0.0)
    return goals


def shortfalls(figures, goals, objective):
    """How far each constraint is missed at its worst condition (0 where met).

    The objective's own figure is left out, as the search pushes it instead."""
    missed = {}
    for figure, (side, goal) in goals.items():
        if figure.startswith(objective):
            continue
        values = [point[figure] for point in figures.values() if figure in point]
        if not values:
            raise SizeError(f"no condition gave {figure}")
        worst = reduce.least(values) if side == "least" else reduce.greatest(values)
        missed[figure] = max(0.0, goal - worst if side == "least" else worst - goal)
    return missed


def score(figures, objective):
    """The figure that the search pushes: IIP3 at the two-tone condition, or the worst NF_mfb."""
    if objective == "iip3":
        return figures[TWO_TONE]["iip3_dbm"]
    return -reduce.greatest([point["nf_mfb_db"] for point in figures.values()])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(attempt, spec_path, out, jobs, log=print):
    """Run the attempt's trials and return (rows, best row); every trial is a row."""
    limits = limiting.load(LIMITS)
    chosen = conditions(limits, attempt.headroom)
    goals = targets(limits, attempt.headroom)
    raw = tomllib.loads(pathlib.Path(spec_path).read_text())
    raw = apply(raw, attempt.candidate, attempt.fixed)
    design = specs.check(raw, str(spec_path))
    band = (design.sections["band"]["start"], design.sections["band"]["stop"])
    sigma = design.sections["pulse"]["sigma"]

    out = pathlib.Path(out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=attempt.seed)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    if attempt.start:
        study.enqueue_trial(starting_point(design, attempt))

    def evaluate(number, values):
        folder = out / f"trial_{number:04d}"
        try:
            point = specs.check(apply(raw, attempt.candidate, values), str(spec_path))
            cell = folder / "lna.spice"
            folder.mkdir(parents=True)
            block = point.cell(attempt.candidate)
            cell.write_text(netlist.render(point, block))
            files = {"offchip.spice": netlist.offchip(point, block), "probes.spice": netlist.probes(point, block)}
            (folder / "probes.spice").write_text(files["probes.spice"])
            figures = measure(folder, design.kit, cell, files, chosen, band, sigma, 1,
                              margins.devices(folder / "probes.spice"))
        except (specs.SpecError, ngspice.NgspiceError, bench.BenchError, MeasureError) as error:
            return None, str(error).splitlines()[0]
        finally:
            shutil.rmtree(folder, ignore_errors=True)
        return figures, ""

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for first in range(0, attempt.trials, attempt.batch):
            trials = [study.ask() for _ in range(min(attempt.batch, attempt.trials - first))]
            proposals = [suggest(trial, attempt.vary) for trial in trials]
            results = list(pool.map(evaluate, [trial.number for trial in trials], proposals))
            for trial, values, (figures, failure) in zip(trials, proposals, results):
                row = {"trial": trial.number, **values}
                if figures is None:
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                    row["failure"] = failure
                    log(f"trial {trial.number}: failed ({failure})")
                    rows.append(row)
                    continue
                missed = shortfalls(figures, goals, attempt.objective)
                value = score(figures, attempt.objective)
                for figure, number in missed.items():
                    trial.set_constraint(figure, number)
                study.tell(trial, value)
                row.update({"score": value, "missed": sum(missed.values())})
                row.update({f"{name}.{figure}": number for name, point in figures.items()
                            for figure, number in point.items()})
                row.update({f"short.{figure}": number for figure, number in missed.items()})
                rows.append(row)
                log(f"trial {trial.number}: {attempt.objective} {value:.2f}, short {sum(missed.values()):.3f}")

    scored = [row for row in rows if "score" in row]
    if not scored:
        raise SizeError(f"attempt {attempt.name}: every trial failed")
    best = rank(scored)[0]
    write_rows(out / "trials.csv", rows)
    (out / "best.toml").write_text(entry(raw, attempt, best, f"lna_{attempt.name}_best"))
    return rows, best


def entry(raw, attempt, best, name):
    """The best point as a [[cell]] table of the spec, named name."""
    values = {key: best[key] for key in attempt.vary}
    table = next(cell for cell in apply(raw, attempt.candidate, {**attempt.fixed, **values})["cell"]
                 if cell.get("name") == attempt.candidate)
    lines = ["[[cell]]", f'name = "{name}"']
    for key, value in table.items():
        if key == "name":
            continue
        if isinstance(value, dict):
            parts = ", ".join(f'{field} = {number}' if isinstance(number, int) else f'{field} = "{number}"'
                              for field, number in value.items())
            lines.append(f"{key:<4} = {{ {parts} }}")
        else:
            lines.append(f'{key:<4} = "{value}"')
    return "\n".join(lines) + "\n"


def rank(rows):
    """Points meeting every constraint first, by score; then the rest by total shortfall."""
    return sorted(rows, key=lambda row: (row["missed"] > 0, row["missed"], -row["score"]))


def write_rows(path, rows):
    names = []
    for row in rows:
        names += [name for name in row if name not in names]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("attempt", help="name of an [[attempt]] in the attempts file")
    parser.add_argument("--attempts", default="specs/attempts.toml")
    parser.add_argument("--spec", default="specs/uwb_rx.toml")
    parser.add_argument("--out", default=None, help="run folder (default: build/size/ATTEMPT)")
    parser.add_argument("--jobs", type=int, default=2, help="trials run at once")


def report(attempt, best, goals):
    lines = [f"attempt {attempt.name}: candidate {attempt.candidate}, objective {attempt.objective}, "
             f"seed {attempt.seed}, {attempt.trials} trials in batches of {attempt.batch}",
             f"best trial {best['trial']}: {attempt.objective} {best['score']:.2f}, "
             f"total shortfall {best['missed']:.3f}"]
    for key in attempt.vary:
        value = best[key]
        lines.append(f"  {key} = {value if isinstance(value, int) else units.spice(value)}")
    for name, _, _, _ in CONDITIONS:
        figures = [f"{figure} {best[f'{name}.{figure}']:.3f}" for figure in goals
                   if f"{name}.{figure}" in best]
        if figures:
            lines.append(f"  {name}: {', '.join(figures)}")
    for figure in goals:
        if best.get(f"short.{figure}", 0) > 0:
            lines.append(f"  short of {figure}: {best[f'short.{figure}']:.3f}")
    return lines


def main(arguments):
    attempts = load_attempts(arguments.attempts)
    if arguments.attempt not in attempts:
        raise SizeError(f"{arguments.attempts}: no attempt named {arguments.attempt!r} "
                        f"(it has {', '.join(attempts)})")
    attempt = attempts[arguments.attempt]
    if arguments.jobs < 1:
        raise SizeError("--jobs must be at least 1")
    out = arguments.out or f"build/size/{attempt.name}"
    _, best = search(attempt, arguments.spec, out, arguments.jobs)
    for line in report(attempt, best, targets(limiting.load(LIMITS), attempt.headroom)):
        print(line)
    return 0
