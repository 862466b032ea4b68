# ==============================================================================
# test_benches.py   benches and their post code against hand values
# ==============================================================================

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

import benchrun
from conftest import CASES, ROOT, SPEC
from copse import netlist, size, spec as specs
from copse.measure import MeasureError, post

DESIGN = specs.load(SPEC)
START  = DESIGN.sections["band"]["start"]
STOP   = DESIGN.sections["band"]["stop"]
SIGMA  = DESIGN.sections["pulse"]["sigma"]
PORT   = DESIGN.sections["offchip"]["port"]

PAD    = CASES / "pad6db.spice"
CUBIC  = CASES / "cubic.spice"
A1, A3 = 10.0, -2000.0          # the cubic stand-in's coefficients
LOSS   = 10 ** 0.6              # the pad's available-power loss



def _near_ideal():
    """The spec's off-chip values with La, the pads and the blocks made negligible."""
    design = specs.load(SPEC)
    design.sections["offchip"].update(la=1e-15, pad=0.0, dc_block=1e-6)
    return netlist.offchip(design)


def _dbm(power):
    return 10 * math.log10(power / 1e-3)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    path = tmp_path_factory.mktemp("block") / "lna.spice"
    path.write_text(netlist.render(DESIGN, DESIGN.cell("lna")))
    return path


# ------------------------------------------------------------------------------
# Noise: the 290 K referral and the second route
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temperature, expected", [(85.0, 6.70), (-40.0, 5.31)])
def test_pad_through_the_noise_bench(tmp_path, temperature, expected):
    folder = benchrun.run(tmp_path, "noise", PAD, _near_ideal(), temperature=temperature)
    figures = post.noise_figures(folder, START, STOP, SIGMA, temperature)
    assert figures["nf_mfb_db"] == pytest.approx(expected, abs=0.02)
    assert figures["nf_spot_max_db"] == pytest.approx(expected, abs=0.02)


def test_noise_routes_agree_on_the_pad(tmp_path):
    offchip = _near_ideal()
    bench = post.noise_figures(benchrun.run(tmp_path / "sp", "noise", PAD, offchip), START, STOP, SIGMA, 27.0)
    route = post.noise_route(benchrun.run(tmp_path / "route", "noise_route", PAD, offchip,
                                          params={"tcircuit": 27}), START, STOP, SIGMA, PORT)
    hand = 10 * math.log10(1 + (LOSS - 1) * 300.15 / 290)
    assert route == pytest.approx(bench["nf_mfb_db"], abs=0.2)
    assert route == pytest.approx(hand, abs=0.02)


def test_noise_routes_agree_on_the_block(tmp_path, block):
    # The first Newton step of .op meets a singular matrix inside the block's
    # rppd strings, which gmin stepping then clears; the runner takes that
    # warning as a failure, so the block starts with gmin stepping, as the search does.
    offchip = netlist.offchip(DESIGN, DESIGN.block)
    bench = post.noise_figures(benchrun.run(tmp_path / "sp", "noise", block, offchip, options=size.OPTIONS),
                               START, STOP, SIGMA, 27.0)
    route = post.noise_route(benchrun.run(tmp_path / "route", "noise_route", block, offchip,
                                          params={"tcircuit": 27}, options=size.OPTIONS), START, STOP, SIGMA, PORT)
    assert route == pytest.approx(bench["nf_mfb_db"], abs=0.2)
    assert 1.0 < route < 6.0


# ------------------------------------------------------------------------------
# S-parameters, two tones and compression on stand-ins
# ------------------------------------------------------------------------------

def test_sp_bench_on_the_pad(tmp_path):
    figures = post.sp(benchrun.run(tmp_path, "sp", PAD, _near_ideal()), START, STOP)
    assert figures["s21_min_db"] == pytest.approx(-6.0, abs=0.02)
    assert figures["s12_max_db"] == pytest.approx(-6.0, abs=0.02)
    assert figures["s11_max_db"] < -40 and figures["s22_max_db"] < -40
    assert figures["mu_min"] == pytest.approx(LOSS, rel=0.01)
    assert figures["gd_ripple_ps"] < 0.1


def test_sp_bench_group_delay_of_an_rc_section(tmp_path):
    figures = post.sp(benchrun.run(tmp_path, "sp", CASES / "rcdelay.spice", _near_ideal()), START, STOP)
    delay = [1e-10 / (1 + (2 * math.pi * frequency * 1e-10) ** 2) for frequency in (START, STOP)]
    assert figures["gd_ripple_ps"] == pytest.approx((delay[0] - delay[1]) * 1e12, rel=0.01)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(1 / math.hypot(1, 2 * math.pi * STOP * 1e-10)), abs=0.02)


def test_ip3_bench_on_the_cubic(tmp_path):
    figures, _ = post.ip3(benchrun.run(tmp_path, "ip3", CUBIC, _near_ideal()))
    amplitude = math.sqrt(4 * A1 / (3 * abs(A3)))
    assert figures["iip3_min_dbm"] == pytest.approx(_dbm(amplitude ** 2 / (2 * PORT)), abs=0.2)
    assert len(figures["ip3_slope"]) == 6
    assert figures["ip3_slope"] == pytest.approx([3.0] * 6, abs=0.05)


def test_p1db_bench_on_the_cubic(tmp_path):
    figures, _ = post.p1db(benchrun.run(tmp_path, "p1db", CUBIC, _near_ideal()))

    # the gain at the least level, -30 dBm, is the reference; the matched
    # input sees half the EMF, so its amplitude squared is 2 R P
    ratio = 3 * abs(A3) / (4 * A1)
    least = 2 * PORT * 1e-3 * 10 ** (-30 / 10)
    amplitude = (1 - (1 - ratio * least) * 10 ** (-1 / 20)) / ratio
    assert figures["p1db_in_dbm"] == pytest.approx(_dbm(amplitude / (2 * PORT)), abs=0.1)


# ------------------------------------------------------------------------------
# Post code on written records
# ------------------------------------------------------------------------------

def _write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _two_tone(folder, index, f1, cubic, levels=(-40.0, -35.0)):
    f2 = f1 + 0.1e9
    time = 40e-9 + np.arange(2502) * 4e-12
    for step, level in enumerate(levels):
        amplitude = math.sqrt(2 * PORT * 1e-3 * 10 ** (level / 10))
        drive = amplitude * (np.cos(2 * math.pi * f1 * time) + np.cos(2 * math.pi * f2 * time))
        output = A1 * drive + cubic * drive ** 3
        constant = np.ones_like(time)
        _write(folder / f"ip3_{index}_{step}.txt",
               {"time": time, "v(p2)": output, "f1": f1 * constant, "f2": f2 * constant,
                "pav": level * constant, "span": 10e-9 * constant})


@pytest.mark.parametrize("order", [(-2000.0, -8000.0), (-8000.0, -2000.0)])
def test_ip3_takes_the_least_pair_in_either_order(tmp_path, order):
    for index, (f1, cubic) in enumerate(zip((0.9e9, 1.8e9), order)):
        _two_tone(tmp_path, index, f1, cubic)
    figures, lines = post.ip3(tmp_path)
    worst = _dbm(4 * A1 / (3 * 8000.0) / (2 * PORT))
    assert figures["iip3_min_dbm"] == pytest.approx(worst, abs=0.2)
    assert len(lines) == 2


def test_ip3_refuses_a_pair_with_one_level(tmp_path):
    _two_tone(tmp_path, 0, 0.9e9, A3)
    (tmp_path / "ip3_0_1.txt").unlink()
    with pytest.raises(MeasureError, match="needs two levels"):
        post.ip3(tmp_path)


def test_ip3_refuses_an_empty_folder(tmp_path):
    with pytest.raises(MeasureError, match="wrote no record"):
        post.ip3(tmp_path)


def test_ip3_refuses_a_tone_that_moves(tmp_path):
    _two_tone(tmp_path, 0, 0.9e9, A3)
    path = tmp_path / "ip3_0_0.txt"
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[2] = "9.100000000000e+08"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="changes along the record"):
        post.ip3(tmp_path)


def test_ip3_refuses_a_garbled_record(tmp_path):
    _two_tone(tmp_path, 0, 0.9e9, A3)
    path = tmp_path / "ip3_0_1.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        post.ip3(tmp_path)


def test_sp_needs_the_wide_sweep(tmp_path):
    frequency = np.linspace(0.8e9, 2.8e9, 201)
    columns = {"frequency": frequency}
    for name in ("s11", "s21", "s12", "s22"):
        columns[f"{name}r"] = np.full_like(frequency, 0.1)
        columns[f"{name}i"] = np.zeros_like(frequency)
    _write(tmp_path / "sp_band.txt", columns)
    with pytest.raises(MeasureError, match="sp_wide.txt"):
        post.sp(tmp_path, START, STOP)


def test_noise_refuses_a_grid_short_of_the_band(tmp_path):
    frequency = np.linspace(0.8e9, 2.7e9, 191)
    _write(tmp_path / "noise_band.txt", {"frequency": frequency, "nfdb": np.full_like(frequency, 3.0)})
    with pytest.raises(MeasureError, match="does not cover the band"):
        post.noise_figures(tmp_path, START, STOP, SIGMA, 27.0)


def test_compression_just_past_one_db():
    inputs = [-30.0, -20.0, -10.0]
    assert post.compression(inputs, [-10.0, 0.0, 8.99]) == pytest.approx(-20.0 + 10 / 1.01, abs=1e-9)
    with pytest.raises(MeasureError, match="lies above the levels run"):
        post.compression(inputs, [-10.0, 0.0, 9.01])


def test_compression_refuses_bad_levels():
    with pytest.raises(MeasureError):
        post.compression([-30.0, -20.0], [-10.0, -2.0])
    with pytest.raises(MeasureError):
        post.compression([-20.0, -30.0, -10.0], [0.0, -10.0, 5.0])


# ------------------------------------------------------------------------------
# The post script
# ------------------------------------------------------------------------------

def _post(bench, environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_script_needs_its_run_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = _post("sp", environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_post_script_refuses_an_unknown_bench(tmp_path):
    result = _post("nokit", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0 and "no post script" in result.stderr


def test_post_script_fails_on_a_missing_record(tmp_path):
    result = _post("sp", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0 and "sp_band.txt" in result.stderr


# ------------------------------------------------------------------------------
# Under the band
# ------------------------------------------------------------------------------

def test_lowband_bench_on_the_pad_behind_its_dc_block(tmp_path):
    design = specs.load(SPEC)
    design.sections["offchip"].update(la=1e-15, pad=0.0)
    figures = post.lowband(benchrun.run(tmp_path, "lowband", PAD, netlist.offchip(design)))

    # the 50 ohm pad behind the 100 pF block: S11 = 1 / (1 + j w C 2 R), greatest at 0.1 MHz
    block = design.sections["offchip"]["dc_block"]
    least = 1 / math.sqrt(1 + (2 * math.pi * 0.1e6 * block * 2 * PORT) ** 2)
    assert figures["s11_low_max"] == pytest.approx(least, abs=2e-5)
    assert figures["mu_low_min"] >= 1 - 1e-6


def test_lowband_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        post.lowband(tmp_path)
    (tmp_path / "sp_low.txt").write_text("frequency s11r\n1e5 x\n")
    with pytest.raises(MeasureError):
        post.lowband(tmp_path)
