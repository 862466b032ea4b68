# ==============================================================================
# test_size.py   the search of copse size and its figures
# ==============================================================================

import math
import tomllib

import optuna
import pytest

import benchrun
from conftest import CASES, SPEC
from copse import cli, limits as limiting, netlist, size, spec as specs
from copse.measure import MeasureError

CUBIC = CASES / "cubic.spice"
A1, A3 = 10.0, -2000.0
LIMITS = limiting.load(size.LIMITS)
GOALS = size.targets(LIMITS)


def _near_ideal():
    design = specs.load(SPEC)
    design.sections["offchip"].update(la=1e-15, pad=0.0, dc_block=1e-6)
    return netlist.offchip(design)


def _attempts(tmp_path, text):
    path = tmp_path / "attempts.toml"
    path.write_text(text)
    return size.load_attempts(path)


GOOD = """
[[attempt]]
name      = "one"
candidate = "lna_ssf"
objective = "iip3"
seed      = 3
trials    = 4

[attempt.vary]
"m1.fingers"     = [30, 40]
"m1.length"      = ["0.13u", "0.2u"]
"rf.resistance"  = ["600", "900"]
"offchip.la"     = ["2.5n", "4.5n"]
"""


# ------------------------------------------------------------------------------
# Attempts file
# ------------------------------------------------------------------------------

def test_an_attempt_reads_its_bounds(tmp_path):
    attempt = _attempts(tmp_path, GOOD)["one"]
    assert attempt.vary["m1.fingers"] == (30, 40)
    assert attempt.vary["rf.resistance"] == pytest.approx((600.0, 900.0))
    assert attempt.batch == 1


@pytest.mark.parametrize("old, new, says", [
    ('objective = "iip3"', 'objective = "gain"', "objective"),
    ('"m1.fingers"     = [30, 40]', '"m1.fingers"     = [40, 30]', "under the greatest"),
    ('"m1.fingers"     = [30, 40]', '"m1.fingers"     = [30.5, 40]', "whole number"),
    ('"rf.resistance"  = ["600", "900"]', '"rf.resistance"  = ["600", "nine"]', "rf.resistance"),
    ("seed      = 3", "", "missing seed"),
    ("trials    = 4", "trials    = 0", "trials"),
])
def test_a_bad_attempt_fails(tmp_path, old, new, says):
    assert old in GOOD
    with pytest.raises(size.SizeError, match=says):
        _attempts(tmp_path, GOOD.replace(old, new))


def test_a_garbled_or_missing_attempts_file_fails(tmp_path):
    with pytest.raises(size.SizeError, match="not TOML"):
        _attempts(tmp_path, GOOD + "\n[[attempt\n")
    with pytest.raises(size.SizeError, match="cannot read"):
        size.load_attempts(tmp_path / "none.toml")
    with pytest.raises(size.SizeError, match="no \\[\\[attempt\\]\\]"):
        _attempts(tmp_path, "kit = 'nokit'\n")


def test_the_shipped_attempts_name_sizes_of_their_candidates():
    raw = tomllib.loads(SPEC.read_text())
    for attempt in size.load_attempts(CASES.parent.parent / "specs" / "attempts.toml").values():
        for end in (0, 1):
            values = {key: bounds[end] for key, bounds in attempt.vary.items()}
            specs.check(size.apply(raw, attempt.candidate, {**attempt.fixed, **values}), str(SPEC))


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def test_apply_sets_sizes_and_la_on_a_copy():
    raw = tomllib.loads(SPEC.read_text())
    changed = size.apply(raw, "lna_ssf", {"m1.fingers": 30, "offchip.la": 4e-9, "rf.resistance": 800.0})
    design = specs.check(changed, str(SPEC))
    assert design.cell("lna_ssf")["m1"]["fingers"] == 30
    assert design.cell("lna_ssf")["rf"]["resistance"] == pytest.approx(800.0)
    assert design.cell("lna_ssf").la == pytest.approx(4e-9)
    assert "la=4n " in netlist.offchip(design, design.cell("lna_ssf"))
    assert design.sections["offchip"]["la"] == pytest.approx(specs.load(SPEC).sections["offchip"]["la"])
    assert specs.check(raw, str(SPEC)).cell("lna_ssf")["m1"]["fingers"] == 38


@pytest.mark.parametrize("key", ["m9.fingers", "m1.gates", "m1", "offchip.lb"])
def test_apply_refuses_an_unknown_size(key):
    raw = tomllib.loads(SPEC.read_text())
    with pytest.raises(size.SizeError):
        size.apply(raw, "lna_ssf", {key: 3})


def test_apply_refuses_an_unknown_candidate():
    with pytest.raises(size.SizeError, match="no candidate"):
        size.apply(tomllib.loads(SPEC.read_text()), "nokit", {})


def test_suggested_sizes_lie_on_the_grid(tmp_path):
    attempt = _attempts(tmp_path, GOOD)["one"]
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=1))
    raw = tomllib.loads(SPEC.read_text())
    for _ in range(5):
        values = size.suggest(study.ask(), attempt.vary)
        assert isinstance(values["m1.fingers"], int)
        assert 0.13e-6 <= values["m1.length"] <= 0.2e-6
        specs.check(size.apply(raw, "lna_ssf", values), str(SPEC))


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def test_targets_carry_the_margins():
    s21, s11 = LIMITS.row("s21")[0], LIMITS.row("s11")[1]
    assert GOALS["s21_min_db"] == ("least", pytest.approx(s21 + 1.0))
    assert GOALS["s11_max_db"] == ("greatest", pytest.approx(s11 - 1.5))
    assert GOALS["idd_ma"] == ("greatest", pytest.approx(LIMITS.row("idd")[1] - 0.3))
    assert GOALS["nf_mfb_db"] == ("greatest", pytest.approx(LIMITS.row("nf_mfb")[1] - 0.4))


def _point(**changes):
    figures = {"s21_min_db": 14.0, "s11_max_db": -13.0, "nf_mfb_db": 3.0, "idd_ma": 4.0, "mu_min": 1.5}
    figures.update(changes)
    return figures


def _met():
    return {"ss_hot": {**_point(), "iip3_dbm": -5.0, "slope_min": 3.0, "slope_max": 3.0, "headroom_v": 0.05},
            "ff_cold": {**_point(), "headroom_v": 0.02}}


@pytest.mark.parametrize("figure, past", [
    ("s21_min_db", -0.01), ("s11_max_db", 0.01), ("nf_mfb_db", 0.01), ("idd_ma", 0.01), ("mu_min", -0.01),
    ("headroom_v", -0.01),
])
def test_a_figure_just_past_its_target_is_short(figure, past):
    side, goal = GOALS[figure]
    for order in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        figures = _met()
        figures["ff_cold"][figure] = goal + past
        missed = size.shortfalls({name: figures[name] for name in order}, GOALS, "iip3")
        assert missed[figure] == pytest.approx(0.01)
        assert sum(missed.values()) == pytest.approx(0.01)


def test_a_figure_at_its_target_is_met():
    figures = _met()
    figures["ss_hot"]["s21_min_db"] = GOALS["s21_min_db"][1]
    assert sum(size.shortfalls(figures, GOALS, "iip3").values()) == 0


def test_the_objective_is_no_constraint_of_its_own_search():
    figures = _met()
    figures["ss_hot"]["iip3_dbm"] = -30.0
    assert "iip3_dbm" not in size.shortfalls(figures, GOALS, "iip3")
    assert size.shortfalls(figures, GOALS, "nf_mfb")["iip3_dbm"] == pytest.approx(23.0)


def test_headroom_is_left_out_only_when_the_attempt_says_so():
    figures = _met()
    for point in figures.values():
        del point["headroom_v"]
    with pytest.raises(size.SizeError, match="headroom_v"):
        size.shortfalls(figures, GOALS, "iip3")
    assert sum(size.shortfalls(figures, size.targets(LIMITS, headroom=False), "iip3").values()) == 0


def test_a_missing_figure_fails():
    figures = _met()
    del figures["ss_hot"]["slope_min"]
    with pytest.raises(size.SizeError, match="slope_min"):
        size.shortfalls(figures, GOALS, "iip3")


def test_nf_objective_takes_the_worst_condition():
    for first, second in ((3.1, 3.5), (3.5, 3.1)):
        figures = {"ss_hot": _point(nf_mfb_db=first), "ff_cold": _point(nf_mfb_db=second)}
        assert size.score(figures, "nf_mfb") == pytest.approx(-3.5)


def test_rank_puts_met_points_first_in_either_order():
    met = {"trial": 0, "score": -9.0, "missed": 0.0}
    better_but_short = {"trial": 1, "score": -6.0, "missed": 0.2}
    less_short = {"trial": 2, "score": -12.0, "missed": 0.1}
    for rows in ([met, better_but_short, less_short], [less_short, better_but_short, met]):
        assert [row["trial"] for row in size.rank(rows)] == [0, 2, 1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_two_tone_proxy_on_the_cubic(tmp_path):
    folder = benchrun.run(tmp_path, "ip3", CUBIC, _near_ideal(), params={"loud": 1})
    assert len(list(folder.glob("ip3_*.txt"))) == 4
    intercept, slopes = size.two_tone(folder)
    amplitude = math.sqrt(4 * A1 / (3 * abs(A3)))
    assert intercept == pytest.approx(10 * math.log10(amplitude ** 2 / 100 / 1e-3), abs=0.2)
    assert slopes == pytest.approx([3.0, 3.0], abs=0.05)


def test_two_tone_proxy_needs_a_slope_and_a_record(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        size.two_tone(tmp_path)
    folder = benchrun.run(tmp_path / "run", "ip3", CUBIC, _near_ideal(), params={"loud": 0})
    with pytest.raises(MeasureError, match="slope"):
        size.two_tone(folder)


def test_supply_current_is_read_or_refused():
    assert size.supply_current("x\nidd_ma = 4.25\n") == pytest.approx(4.25)
    with pytest.raises(MeasureError, match="no idd_ma"):
        size.supply_current("nothing here\n")
    with pytest.raises(MeasureError, match="garbled"):
        size.supply_current("idd_ma = four\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_one_trial_of_the_block_through_the_command(tmp_path, capsys):
    path = tmp_path / "attempts.toml"
    path.write_text(GOOD.replace("trials    = 4", "trials    = 1"))
    assert cli.main(["size", "one", "--attempts", str(path), "--out", str(tmp_path / "run"), "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    assert "best trial 0" in printed
    for name in ("tt", "ss_hot", "ff_cold", "fast_hot"):
        assert f"  {name}: s21_min_db" in printed
    assert (tmp_path / "run" / "trials.csv").is_file()
    written = (tmp_path / "run" / "best.toml").read_text()
    assert 'name = "lna_one_best"' in written
    raw = tomllib.loads(SPEC.read_text())
    raw["cell"].append(tomllib.loads(written)["cell"][0])
    best = specs.check(raw, str(SPEC)).cell("lna_one_best")
    assert 2.5e-9 <= best.la <= 4.5e-9
    assert 30 <= best["m1"]["fingers"] <= 40


def test_the_command_refuses_an_unknown_attempt(tmp_path, capsys):
    path = tmp_path / "attempts.toml"
    path.write_text(GOOD)
    assert cli.main(["size", "two", "--attempts", str(path), "--out", str(tmp_path / "run")]) == 1
    assert "no attempt named 'two'" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Headroom, simulator options and the memory cap
# ------------------------------------------------------------------------------

def test_headroom_is_the_least_margin_over_each_limit(tmp_path):
    import shutil
    shutil.copy(CASES / "margins_op.txt", tmp_path / "margins_op.txt")
    shutil.copy(CASES / "margins_tran.txt", tmp_path / "margins_tran.txt")
    found = size.margins.read(tmp_path)
    expected = min(item.peak - item.limit for item in found.devices.values())
    assert size.headroom(tmp_path, size.margins.DEVICES)["headroom_v"] == pytest.approx(expected)
    sink = found.devices["xm4"]
    assert expected <= sink.peak - 0.1


def test_headroom_of_a_garbled_record_fails(tmp_path):
    import shutil
    shutil.copy(CASES / "margins_op.txt", tmp_path / "margins_op.txt")
    shutil.copy(CASES / "margins_tran_garbled.txt", tmp_path / "margins_tran.txt")
    with pytest.raises(MeasureError):
        size.headroom(tmp_path, size.margins.DEVICES)


def test_the_search_deck_carries_its_options():
    condition = LIMITS.corner("ss_hot")
    text = size.bench.deck(LIMITS.kit, "op", CUBIC, condition, options=size.OPTIONS)
    assert ".option noopiter" in text.splitlines()[:8]
    assert ".lib" in text and "mos_ss" in text and "res_wcs" in text and ".temp 85" in text
    assert ".option" not in size.bench.deck(LIMITS.kit, "op", CUBIC, condition)


def test_a_bench_missing_a_file_it_includes_fails(tmp_path):
    with pytest.raises(size.bench.BenchError, match="probes.spice"):
        size.bench.run(tmp_path, LIMITS.kit, "margins", CUBIC, {"offchip.spice": _near_ideal()},
                       LIMITS.corner("tt"))


def test_a_run_over_its_memory_cap_fails(tmp_path):
    files = {"offchip.spice": _near_ideal()}
    condition = LIMITS.corner("tt")
    _, output = size.bench.run(tmp_path / "free", LIMITS.kit, "op", CUBIC, files, condition, memory=size.MEMORY)
    assert "idd_ma" in output
    with pytest.raises(size.ngspice.NgspiceError):
        size.bench.run(tmp_path / "capped", LIMITS.kit, "op", CUBIC, files, condition, memory=4 * 2 ** 20)


def test_a_search_can_start_from_its_candidate(tmp_path):
    design = specs.load(SPEC)
    attempt = _attempts(tmp_path, GOOD)["one"]
    values = size.starting_point(design, attempt)
    assert values["m1.fingers"] == 38
    assert values["offchip.la"] == pytest.approx(design.sections["offchip"]["la"])
    narrow = _attempts(tmp_path, GOOD.replace('"m1.fingers"     = [30, 40]', '"m1.fingers"     = [39, 40]'))["one"]
    with pytest.raises(size.SizeError, match="outside its bounds"):
        size.starting_point(design, narrow)


def test_start_must_be_true_or_false(tmp_path):
    with pytest.raises(size.SizeError, match="start"):
        _attempts(tmp_path, GOOD.replace("trials    = 4", "trials    = 4\nstart     = 1"))
