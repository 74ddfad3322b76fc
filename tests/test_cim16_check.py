import copy
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from similar_cells import cim16, cim16_check, cli, spice
from similar_cells.kit import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
TOOL = Path(sys.executable).with_name("similar-cells")
TARGET_PATH = ROOT / "design/cim16.target.toml"
SIZES_PATH = ROOT / "design/cim16.sizes.toml"
SIZES = tomllib.loads(SIZES_PATH.read_text())
MARGIN = 0.1     # least V_DS over V_DSsat of the row source and the x switch
LIMIT = 0.034    # R15: 0.85 of the 4.0 % bound


@pytest.fixture
def target(monkeypatch):
    monkeypatch.chdir(ROOT)
    return cim16.load_target(TARGET_PATH)


# STAND-INS FOR THE MONTE CARLO AND THE ROW RUNS

def spread_samples(spread_of):
    """A stand-in for row_samples whose currents have the spread that spread_of(corner) gives."""
    def samples(kit, corner, row, current_a, folder, seeds):
        count = len(seeds)
        step = spread_of(corner) * math.sqrt((count - 1) / count)   # +-step alternating has sample spread step sqrt(n / (n - 1))
        return [current_a * (1 + step * (-1) ** k) for k in range(count)]
    return samples


def at_prediction(corner):
    return SIZES["predicted"][corner]["gm_id"]


def row_points(errors=None, x_margin=0.5, w_vds=0.05):
    """A stand-in for row_point; errors maps (corner, code) to I_row / I_col - 1, 0.01 elsewhere."""
    errors = errors or {}

    def point(kit, corner, row, current_a, folder, name):
        code = SIZES["column"]["code_low"] if current_a < 50e-6 else SIZES["column"]["code_high"]
        return {"error": errors.get((corner, code), 0.01), "source_margin_v": 1.0, "x_margin_v": x_margin,
                "w_vds_v": w_vds, "w_vdss_v": 0.15}
    return point


@pytest.fixture
def quick_check(monkeypatch):
    """The check with its Monte Carlo at the predicted spreads; the six operating-point runs stay real."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cim16_check, "row_samples", spread_samples(at_prediction))


# ROW SPREAD

@pytest.mark.parametrize("factor, met", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_spread_rows_at_ten_percent(monkeypatch, tmp_path, factor, met):
    # The prediction is held to the simulation, so a simulation of 1 / 1.1 times the prediction is +10 %
    monkeypatch.setattr(cim16_check, "row_samples", spread_samples(lambda corner: at_prediction(corner) / factor))
    rows = [row for row in cim16_check.spread_rows(SIZES, tmp_path) if "gm id form" in row.name]
    assert [row.name for row in rows] == ["sigma_I/I gm id form, tt", "sigma_I/I gm id form, ss", "sigma_I/I gm id form, ff"]
    assert all(row.met is met for row in rows)


@pytest.mark.parametrize("spread, met", [(LIMIT, True), (LIMIT + 1e-5, False)])
def test_r15_margin_just_past(monkeypatch, tmp_path, spread, met):
    monkeypatch.setattr(cim16_check, "row_samples", spread_samples(lambda corner: spread))
    rows = [row for row in cim16_check.spread_rows(SIZES, tmp_path) if row.group == "row spread margin, R15"]
    assert len(rows) == 3
    assert all(row.met is met for row in rows)


def test_r15_margin_keeps_the_corners_apart(monkeypatch, tmp_path):
    spreads = {"tt": 0.012, "ss": 0.035, "ff": 0.010}
    monkeypatch.setattr(cim16_check, "row_samples", spread_samples(spreads.get))
    rows = {row.name: row for row in cim16_check.spread_rows(SIZES, tmp_path) if row.group == "row spread margin, R15"}
    assert [rows[f"sized row at {corner}"].met for corner in ("tt", "ss", "ff")] == [True, False, True]


def test_row_samples_without_value_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda kit, deck, folder, name: {"v_g": 1.0})
    with pytest.raises(SizingError, match="printed no i_row"):
        cim16_check.row_samples("ihp-sg13g2", "tt", cim16_check.row_of(SIZES), 7.8431e-6, tmp_path, [1, 2])


def test_row_sample_deck_draws_mismatch_in_the_row_only(monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = cim16.row_deck("ihp-sg13g2", "ff", cim16_check.row_of(SIZES), 7.8431e-6, mismatch=True, seed=7)
    assert "mos_ff_mismatch" in deck and ".option seed=7" in deck
    foot = [line for line in deck.splitlines() if line.startswith("xfoot")]
    assert len(foot) == 4 and all(line.endswith("m=4 mm_ok=0") for line in foot)
    assert not any("mm_ok" in line for line in deck.splitlines() if line.startswith(("xsource", "xw ", "xx ", "xdump")))


# LEVEL YIELD

def test_column_levels():
    levels = cim16_check.column_levels(np.array([[1.0, 1.1, 0.9], [1.0, 1.0, 1.0]]))
    assert levels == pytest.approx(np.array([[0.0, 1.0, 2.1, 3.0], [0.0, 1.0, 2.0, 3.0]]))


@pytest.mark.parametrize("units", [np.ones(4), np.ones((3, 0))])
def test_column_levels_refuses_a_bad_shape(units):
    with pytest.raises(ValueError):
        cim16_check.column_levels(units)


def test_yield_rows_at_the_bounds(target):
    rows = cim16_check.yield_rows(target, SIZES)
    assert len(rows) == 2 and all(row.met for row in rows)
    assert all("10000 behavioural columns of 16 rows" in row.run for row in rows)


@pytest.mark.parametrize("form", ["eq11_published", "eq11_endpoint"])
def test_yield_rows_miss_a_bound_a_fifth_high(target, form):
    sizes = copy.deepcopy(SIZES)
    sizes["predicted"][form] *= 1.2
    rows = {row.name.split(",")[0]: row.met for row in cim16_check.yield_rows(target, sizes)}
    judged = "published" if form == "eq11_published" else "endpoint fit"
    assert rows[judged] is False
    assert all(met for name, met in rows.items() if name != judged)


def test_yield_rows_refuse_other_levels(target):
    sizes = copy.deepcopy(SIZES)
    sizes["predicted"]["levels"] = 8
    with pytest.raises(SizingError, match="equation 11 for 8 levels"):
        cim16_check.yield_rows(target, sizes)


# OPERATING POINTS

@pytest.mark.parametrize("x_margin, met", [(MARGIN, True), (MARGIN - 1e-4, False)])
def test_switch_margin_just_past(monkeypatch, target, tmp_path, x_margin, met):
    monkeypatch.setattr(cim16_check, "row_point", row_points(x_margin=x_margin))
    rows = [row for row in cim16_check.operating_rows(target, SIZES, tmp_path) if row.name.startswith("x switch")]
    assert len(rows) == 6
    assert all(row.met is met for row in rows)


@pytest.mark.parametrize("w_vds, met", [(0.1499, True), (0.15, False)])
def test_w_switch_row_says_triode(monkeypatch, target, tmp_path, w_vds, met):
    monkeypatch.setattr(cim16_check, "row_point", row_points(w_vds=w_vds))
    rows = [row for row in cim16_check.operating_rows(target, SIZES, tmp_path) if row.name.startswith("w switch")]
    assert len(rows) == 6
    assert all(row.met is met and row.tolerance == "below V_DSsat, in triode by design" for row in rows)


def worst_row(monkeypatch, target, folder, errors):
    monkeypatch.setattr(cim16_check, "row_point", row_points(errors))
    return cim16_check.operating_rows(target, SIZES, folder)[-1]


@pytest.mark.parametrize("errors", [
    {("tt", 16): 0.025, ("ff", 255): -0.0371},
    {("tt", 16): -0.0371, ("ff", 255): 0.025},
])
def test_systematic_row_takes_the_worst_in_both_orders(monkeypatch, target, tmp_path, errors):
    row = worst_row(monkeypatch, target, tmp_path, errors)
    assert row.predicted == -3.71    # the length study's worst at L = 3 um
    assert row.simulated == pytest.approx(-3.71)
    assert row.met


@pytest.mark.parametrize("errors", [
    {("ss", 16): 0.0372, ("ff", 255): -0.0371},
    {("ss", 16): -0.0371, ("ff", 255): 0.0372},
])
def test_systematic_row_misses_on_a_larger_error_of_the_other_sign(monkeypatch, target, tmp_path, errors):
    row = worst_row(monkeypatch, target, tmp_path, errors)
    assert row.simulated == pytest.approx(3.72)
    assert row.met is False


def test_systematic_row_refuses_a_chosen_length_off_the_study(target):
    sizes = copy.deepcopy(SIZES)
    sizes["length_study"]["chosen_l_um"] = 2.5
    with pytest.raises(SizingError, match="chosen length 2.5 um"):
        cim16_check.chosen_worst_pct(sizes)


# LISTED MISSES

def test_every_listed_miss_reaches_its_rows(quick_check, monkeypatch, tmp_path):
    # A spread 30 % under every prediction makes both forms miss; only the square-law rows are listed
    monkeypatch.setattr(cim16_check, "row_samples", spread_samples(lambda corner: SIZES["predicted"][corner]["square_law"] / 1.5))
    rows = cim16_check.run_all(TARGET_PATH, SIZES_PATH, tmp_path)
    listed = {row.name for row in rows if row.reason}
    assert listed == {f"sigma_I/I square law form, {corner}" for corner in ("tt", "ss", "ff")}
    assert {row.reason for row in rows if row.reason} == set(cim16_check.KNOWN_MISSES.values())


def test_met_rows_carry_no_reason(quick_check, tmp_path):
    rows = cim16_check.run_all(TARGET_PATH, SIZES_PATH, tmp_path)
    assert all(not row.reason for row in rows if row.met)


# COMMAND

def check_command(work, *options, environment=None):
    return subprocess.run([TOOL, "check", "cim16", "--work", work, *options], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def test_check_command_writes_report(quick_check, tmp_path, capsys):
    # Shows that the failures below come from their input, not from the stand-in
    assert cli.main(["check", "cim16", "--work", str(tmp_path)]) == 0
    assert "0 unexplained misses" in capsys.readouterr().out
    lines = (tmp_path / "report.md").read_text().splitlines()
    assert lines[0] == "# Prediction check of cim16"
    assert lines[2].startswith("Written by `similar-cells check cim16`.")
    assert any(line.startswith("| row source V_DS - V_DSsat, code 255, ss |") for line in lines)
    assert any(line.startswith("| worst I_row / I_col - 1 at L = 3 um |") for line in lines)


def test_check_command_fails_on_unexplained_miss(quick_check, monkeypatch, tmp_path, capsys):
    # The Monte Carlo stand-in reads 20 % above the predicted spread at ss, which no listed miss explains
    monkeypatch.setattr(cim16_check, "row_samples", spread_samples(lambda corner: at_prediction(corner) * (1.2 if corner == "ss" else 1.0)))
    assert cli.main(["check", "cim16", "--work", str(tmp_path)]) == 1
    assert "1 unexplained misses" in capsys.readouterr().out
    text = (tmp_path / "report.md").read_text()
    assert "- row spread at code 16, equations 7 to 10, sigma_I/I gm id form, ss: no reason is recorded" in text


@pytest.mark.parametrize("empty", [0, 5])
def test_check_command_fails_on_run_without_value(quick_check, monkeypatch, tmp_path, capsys, empty):
    run, calls = spice.run, []

    def one_empty(*arguments):
        calls.append(arguments[-1])
        return {} if len(calls) == empty + 1 else run(*arguments)

    monkeypatch.setattr(spice, "run", one_empty)
    assert cli.main(["check", "cim16", "--work", str(tmp_path)]) == 2
    assert len(calls) == empty + 1
    assert "printed no" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_check_command_without_ngspice_fails(tmp_path):
    found = shutil.which("ngspice")
    assert found, "ngspice is not installed, so this test can't show anything"
    folder = Path(found).parent
    path = os.pathsep.join(entry for entry in os.environ["PATH"].split(os.pathsep) if entry and Path(entry) != folder)
    assert shutil.which("ngspice", path=path) is None
    done = check_command(tmp_path / "check", environment=dict(os.environ, PATH=path))
    assert done.returncode == 2
    assert "ngspice is not on PATH" in done.stderr
    assert not (tmp_path / "check/report.md").exists()


@pytest.mark.parametrize("option, case, message", [
    ("--sizes", "absent_sizes.toml", "absent_sizes.toml is missing; run similar-cells size cim16"),
    ("--sizes", "garbled_sizes.toml", "garbled_sizes.toml is not valid TOML"),
    ("--target", "cim16_absent.toml", "cim16_absent.toml is missing"),
    ("--target", "cim16_garbled_target.toml", "is not valid TOML"),
])
def test_check_command_fails_on_bad_input(tmp_path, option, case, message):
    done = check_command(tmp_path / "check", option, CASES / case)
    assert done.returncode == 2
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "check").exists()


@pytest.mark.parametrize("line, message", [
    ("gm_id = ", "no number at predicted.tt.gm_id"),
    ("worst_pct = ", "has no length_study.worst_pct"),
    ("eq11_endpoint = ", "has no predicted.eq11_endpoint"),
])
def test_check_command_fails_on_sizes_without_a_prediction(tmp_path, line, message):
    # The design's sizes less the first line that starts so
    lines = SIZES_PATH.read_text().splitlines(keepends=True)
    first = next(k for k, text in enumerate(lines) if text.startswith(line))
    sizes = tmp_path / "cim16.sizes.toml"
    sizes.write_text("".join(lines[:first] + lines[first + 1:]))
    done = check_command(tmp_path / "check", "--sizes", sizes)
    assert done.returncode == 2
    assert message in done.stderr
    assert not (tmp_path / "check/report.md").exists()


def test_absent_cases_are_absent():
    assert not (CASES / "absent_sizes.toml").exists()
    assert not (CASES / "cim16_absent.toml").exists()
