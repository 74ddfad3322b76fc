import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from similar_cells import check, cli, montecarlo, spice
from similar_cells.kit import SizingError
from similar_cells.stack import Stack

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
TOOL = Path(sys.executable).with_name("similar-cells")
TARGET = ROOT / "design/dac8.target.toml"
SIZES_PATH = ROOT / "design/dac8.sizes.toml"
PROCESS = ROOT / "design/process.toml"
SIZES = tomllib.loads(SIZES_PATH.read_text())
BIAS = SIZES["bias"]
HALVED_SPREAD = 0.0145    # the halved unit's spread in a full check run, above the 1.2 % margin
RAIL_RUN = check.rail_run


# TOLERANCES

@pytest.mark.parametrize("predicted, met", [
    (1.0999, True),     # +9.99 %
    (1.1001, False),    # +10.01 %
    (0.9001, True),     # -9.99 %
    (0.8999, False),    # -10.01 %
])
def test_within_relative_at_ten_percent(predicted, met):
    assert check.within_relative(predicted, 1.0, 0.10)[0] is met


def test_within_relative_is_relative_to_the_simulation():
    # (1.105 - 1) / 1 = +10.5 % misses, while (1 - 1.105) / 1.105 = -9.5 % would meet
    assert check.within_relative(1.105, 1.0, 0.10) == (False, "+10.5%")
    assert check.within_relative(1.0, 1.105, 0.10) == (True, "-9.5%")


@pytest.mark.parametrize("predicted, met", [
    (2.0499, True),     # +49.9 mV
    (2.0501, False),    # +50.1 mV
    (1.9501, True),
    (1.9499, False),
])
def test_within_absolute_at_fifty_millivolts(predicted, met):
    assert check.within_absolute(predicted, 2.0, 0.05)[0] is met


def test_within_absolute_error_text():
    assert check.within_absolute(2.0499, 2.0, 0.05)[1] == "+0.0499"


@pytest.mark.parametrize("predicted, simulated", [
    (1.0, 0.0),
    (1.0, math.nan),
    (math.nan, 1.0),
    (1.0, math.inf),
])
def test_within_relative_refuses_broken_values(predicted, simulated):
    with pytest.raises(SizingError):
        check.within_relative(predicted, simulated, 0.10)


@pytest.mark.parametrize("predicted, simulated", [(1.0, math.nan), (math.nan, 1.0), (-math.inf, 1.0)])
def test_within_absolute_refuses_broken_values(predicted, simulated):
    with pytest.raises(SizingError):
        check.within_absolute(predicted, simulated, 0.05)


# GREATEST VALUE

@pytest.mark.parametrize("values, expected", [
    ([3.0, 1.0, 2.0], (3.0, 0)),
    ([1.0, 2.0, 3.0], (3.0, 2)),
    ([1.0, 3.0, 2.0], (3.0, 1)),
    ([-3.0, -1.0, -2.0], (-1.0, 1)),
])
def test_largest(values, expected):
    assert check.largest(values) == expected
    assert check.largest(value for value in values) == expected


@pytest.mark.parametrize("values", [[], [math.nan, 1.0], [1.0, 2.0, math.nan], [1.0, math.inf]])
def test_largest_refuses_empty_or_broken_list(values):
    with pytest.raises(SizingError, match="no finite values"):
        check.largest(values)


# NODE MODEL

class LinearProcess:
    """V_T of 0.6 V rising 0.1 V per volt of source-body voltage, and kp growing with length."""

    def vt_body(self, vsb_v):
        return 0.6 + 0.1 * vsb_v

    def kp(self, l_um):
        return 400e-6 * l_um


def test_node_model_fixed_point():
    # Cascode: kp(0.5) = 200 uA/V2, W/L = 10, overdrive sqrt(2 * 10 uA / 2 mA/V2) = 0.1 V
    # Switch: kp(1.0) = 400 uA/V2, W/L = 1.25, overdrive sqrt(2 * 10 uA / 0.5 mA/V2) = 0.2 V
    # Source drain x = 2.02 - (0.6 + 0.1 x) - 0.1, so x = 1.32 / 1.1 = 1.2 V
    # Tail y = 2.89 - (0.6 + 0.1 y) - 0.2, so y = 2.09 / 1.1 = 1.9 V
    sizes = {"unit": {"i_ua": 10.0}, "cascode": {"w_um": 5.0, "l_um": 0.5}, "switch": {"w_um": 1.25, "l_um": 1.0},
             "bias": {"vcas_v": 2.02, "vswh_v": 2.89}}
    source_drain, tail, overdrive_cascode, overdrive_switch = check.node_model(sizes, LinearProcess(), 2.5)
    assert overdrive_cascode == pytest.approx(0.1, rel=1e-9)
    assert overdrive_switch == pytest.approx(0.2, rel=1e-9)
    assert source_drain == pytest.approx(1.2, abs=1e-9)
    assert tail == pytest.approx(1.9, abs=1e-9)


# REPORT

def row(name, met, reason=""):
    return check.Row("operating point", name, 0.5, 0.52, "V", "0.05 V", met, "a run", "-0.02", reason)


def test_report_marks_each_status():
    text = check.report([row("met row, tt", True), row("listed row, tt", False, "a known cause"), row("open row, tt", False)])
    lines = text.splitlines()
    assert any(line.startswith("| met row, tt |") and "| met |" in line for line in lines)
    assert any(line.startswith("| listed row, tt |") and "| listed miss |" in line for line in lines)
    assert any(line.startswith("| open row, tt |") and "| miss |" in line for line in lines)

    misses = lines[lines.index("## Misses"):]
    assert "- operating point, listed row, tt: a known cause" in misses
    assert "- operating point, open row, tt: no reason is recorded; this fails the check" in misses
    assert not any("met row" in line for line in misses)


def test_report_without_misses():
    text = check.report([row("met row, tt", True)])
    assert text.splitlines()[-1] == "None."


# STAND-INS FOR THE SLOW PARTS

# Most of a full check goes into 240 Monte Carlo runs, a 357-point sweep of both gates and the
# rail step of the whole switch array. Tests of the command's plumbing replace those three and keep
# the other ngspice runs.

def spread_samples(spread_of):
    """A stand-in for montecarlo.unit_samples whose currents have the spread that spread_of(corner, l_um) gives."""
    def samples(kit, corner, w_um, l_um, current_a, drain_v, folder, seeds):
        count = len(seeds)
        step = spread_of(corner, l_um) * math.sqrt((count - 1) / count)   # +-step alternating has sample spread step sqrt(n / (n - 1))
        return [current_a * (1 + step * (-1) ** k) for k in range(count)]
    return samples


def grid_sweep(points):
    def sweep(sizes, folder, cascode_range, switch_range):
        return list(points)
    return sweep


def at_prediction(corner, l_um):
    return SIZES["predicted"][corner]["gm_id"] if l_um == SIZES["unit"]["l_um"] else HALVED_SPREAD


def rail_figures(step_factor=1.0, charge_factor=1.0):
    """A stand-in for the rail step run, its figures the sizes file's predictions times a factor."""
    rails = SIZES["rails"]

    def run(sizes, cells, folder):
        return {"vswh_step_mv": step_factor * rails["step_high_mv"], "vswl_step_mv": step_factor * rails["step_low_mv"],
                "array_high_pc": charge_factor * rails["step_charge_high_pc"], "array_low_pc": charge_factor * rails["step_charge_low_pc"],
                "decap_high_pc": 1.0, "decap_low_pc": 1.0, "array_high_peak_pc": 1.1, "array_low_peak_pc": 1.1}
    return run


@pytest.fixture
def quick_check(monkeypatch):
    """The check with its Monte Carlo at the predicted spreads, its gate sweep peaking at the predicted gates
    and its rail step at the predicted step."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(montecarlo, "unit_samples", spread_samples(at_prediction))
    monkeypatch.setattr(check, "gate_sweep", grid_sweep([(BIAS["vcas_v"], BIAS["vswh_v"], 1.6e4),
                                                         (BIAS["vcas_v"] - 0.5, BIAS["vswh_v"] - 0.4, 1.0e4)]))
    monkeypatch.setattr(check, "rail_run", rail_figures())


# LISTED MISSES

def test_every_listed_miss_reaches_its_rows(monkeypatch, tmp_path):
    # Every listed prediction is made to miss, so each key of KNOWN_MISSES must find its rows by name
    monkeypatch.setattr(montecarlo, "unit_samples", spread_samples(lambda corner, l_um: 0.03))
    monkeypatch.setattr(check, "gate_sweep", grid_sweep([(BIAS["vcas_v"] + 0.5, BIAS["vswh_v"] + 0.4, 2.0e4)]))
    monkeypatch.setattr(Stack, "impedance", lambda self, folder, step_v=0.025: 1e12)
    monkeypatch.setattr(check, "rail_run", rail_figures(step_factor=0.5, charge_factor=0.5))
    rows = check.run_all(TARGET, SIZES_PATH, PROCESS, tmp_path)

    listed = {row.name: row.reason for row in rows if row.reason}
    square_law = check.KNOWN_MISSES["sigma_I/I_square_law_form"]
    assert listed == {
        "sigma_I/I square law form, tt": square_law,
        "sigma_I/I square law form, ss": square_law,
        "sigma_I/I square law form, ff": square_law,
        "eq14 published": check.KNOWN_MISSES["eq14_published"],
        "eq15 vcas": check.KNOWN_MISSES["eq15_vcas"],
        "eq16 vswh": check.KNOWN_MISSES["eq16_vswh"],
        "VSWL step, ss": check.KNOWN_MISSES["VSWL_step"],
    }
    assert set(check.KNOWN_MISSES.values()) == set(listed.values())

    # The other forms of the same figures miss too, and stay unexplained
    unexplained = {row.name for row in rows if not row.met and not row.reason}
    assert {"sigma_I/I gm id form, tt", "eq14 body", "VSWH step, ss", "VSWH charge, ss", "VSWL charge, ss"} <= unexplained


def test_met_rows_carry_no_reason(quick_check, tmp_path):
    rows = check.run_all(TARGET, SIZES_PATH, PROCESS, tmp_path)
    assert all(not row.reason for row in rows if row.met)


# COMMAND

def check_command(work, *options, environment=None):
    return subprocess.run([TOOL, "check", "dac8", "--work", work, *options], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def test_check_command_writes_report(quick_check, tmp_path, capsys):
    # Shows that the failures below come from their input, not from the stand-ins
    assert cli.main(["check", "dac8", "--work", str(tmp_path)]) == 0
    assert "0 unexplained misses" in capsys.readouterr().out
    text = (tmp_path / "report.md").read_text()
    assert "| eq14 published |" in text
    assert "| sigma_I/I gm id form, ff |" in text


def test_check_command_fails_on_unexplained_miss(quick_check, monkeypatch, tmp_path, capsys):
    # The Monte Carlo stand-in reads 20 % above the predicted spread at ss, which no listed miss explains
    spread_of = lambda corner, l_um: 1.2 * at_prediction(corner, l_um) if corner == "ss" else at_prediction(corner, l_um)
    monkeypatch.setattr(montecarlo, "unit_samples", spread_samples(spread_of))
    assert cli.main(["check", "dac8", "--work", str(tmp_path)]) == 1
    assert "1 unexplained misses" in capsys.readouterr().out
    assert "- unit spread, equations 7 to 10, sigma_I/I gm id form, ss: no reason is recorded" in (tmp_path / "report.md").read_text()


def test_check_command_without_ngspice_fails(tmp_path):
    found = shutil.which("ngspice")
    assert found, "ngspice is not installed, so this test can't show anything"
    folder = Path(found).parent
    path = os.pathsep.join(entry for entry in os.environ["PATH"].split(os.pathsep) if entry and Path(entry) != folder)
    assert shutil.which("ngspice", path=path) is None
    done = check_command(tmp_path / "check", environment=dict(os.environ, PATH=path))
    assert done.returncode != 0
    assert "ngspice is not on PATH" in done.stderr
    assert not (tmp_path / "check/report.md").exists()


# The five ngspice runs left with the stand-ins: the stack's operating point at tt, ss and ff,
# the impedance sweep, and the impedance at the predicted gates
@pytest.mark.parametrize("empty", range(5))
def test_check_command_fails_on_run_without_value(quick_check, monkeypatch, tmp_path, capsys, empty):
    run, calls = spice.run, []

    def one_empty(*arguments):
        calls.append(arguments[-1])
        return {} if len(calls) == empty + 1 else run(*arguments)

    monkeypatch.setattr(spice, "run", one_empty)
    assert cli.main(["check", "dac8", "--work", str(tmp_path)]) == 2
    assert len(calls) == empty + 1
    assert "printed no" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("case, message", [
    ("absent_sizes.toml", "absent_sizes.toml is missing; run similar-cells size"),
    ("garbled_sizes.toml", "garbled_sizes.toml is not valid TOML"),
])
def test_check_command_fails_on_bad_sizes_file(tmp_path, case, message):
    done = check_command(tmp_path / "check", "--sizes", CASES / case)
    assert done.returncode == 2
    assert message in done.stderr
    assert not (tmp_path / "check").exists()


def test_check_command_fails_on_sizes_without_bias(tmp_path):
    done = check_command(tmp_path / "check", "--sizes", CASES / "no_bias_sizes.toml")
    assert done.returncode != 0
    assert not (tmp_path / "check/report.md").exists()


def test_check_command_names_missing_bias_table(tmp_path):
    done = check_command(tmp_path / "check", "--sizes", CASES / "no_bias_sizes.toml")
    assert done.returncode == 2
    assert "similar-cells: error:" in done.stderr and "bias" in done.stderr
    assert "Traceback" not in done.stderr


def test_check_command_fails_on_unset_gate(quick_check, tmp_path, capsys):
    # The design's sizes less the cascode gate
    sizes = tmp_path / "dac8.sizes.toml"
    lines = SIZES_PATH.read_text().splitlines(keepends=True)
    sizes.write_text("".join(line for line in lines if not line.startswith("vcas_v =")))
    assert cli.main(["check", "dac8", "--sizes", str(sizes), "--work", str(tmp_path / "check")]) == 2
    assert "no bias.vcas_v" in capsys.readouterr().err
    assert not (tmp_path / "check/report.md").exists()


# RAIL STEP

@pytest.mark.parametrize("factor, met", [(1 / 1.1999, True), (1 / 1.2001, False), (1 / 0.8001, True), (1 / 0.7999, False)])
def test_rail_rows_at_twenty_percent(monkeypatch, tmp_path, factor, met):
    # The prediction is held to the simulation, so a simulation of 1 / 1.2 times the prediction is +20 %
    monkeypatch.setattr(check, "rail_run", rail_figures(step_factor=factor, charge_factor=factor))
    rows = check.rail_rows(SIZES, "cells", tmp_path)
    assert [row.name for row in rows] == ["VSWH step, ss", "VSWL step, ss", "VSWH charge, ss", "VSWL charge, ss"]
    assert all(row.met is met for row in rows)


@pytest.mark.parametrize("high, low", [(20.0, 30.0), (30.0, 20.0)])
def test_rail_rows_keep_the_rails_apart(monkeypatch, tmp_path, high, low):
    def run(sizes, cells, folder):
        return rail_figures()(sizes, cells, folder) | {"vswh_step_mv": high, "vswl_step_mv": low}
    monkeypatch.setattr(check, "rail_run", run)
    rows = {row.name: row.simulated for row in check.rail_rows(SIZES, "cells", tmp_path)}
    assert rows["VSWH step, ss"] == high and rows["VSWL step, ss"] == low


def test_rail_run_without_value_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda kit, deck, folder, name: {"vswh_step_mv": 20.0, "vswl_step_mv": 20.0})
    with pytest.raises(SizingError, match="printed no array_high"):
        check.rail_run(SIZES, ROOT / "cells", tmp_path)


def test_rail_deck_without_a_cell_fails(tmp_path):
    for name in check.RAIL_CELLS[:-1]:
        shutil.copy(ROOT / "cells" / f"{name}.spice", tmp_path)
    with pytest.raises(SizingError, match="rail_decap.spice is missing"):
        check.rail_deck(SIZES, tmp_path)


def test_check_command_without_cells_fails(quick_check, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(check, "rail_run", RAIL_RUN)
    assert cli.main(["check", "dac8", "--cells", str(tmp_path / "none"), "--work", str(tmp_path / "check")]) == 2
    assert "unit_cell.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "check/report.md").exists()


def test_rail_step_against_the_decoupling(tmp_path):
    # Up to its peak VSWL puts most of the falling gates' charge on rail_decap, so that charge over the
    # step gives the capacitance of rail_decap's gates, 10 fingers of 10 um by 5 um a device. It must lie
    # within a tenth of the generator's 3.9 fF/um2, the tenth for the lag of the 5 um channels.
    found = check.rail_run(SIZES, ROOT / "cells", tmp_path)
    devices = sum(1 for line in (ROOT / "cells/rail_decap.spice").read_text().splitlines() if line.startswith("xmdl"))
    area_um2 = devices * 10 * 10 * 5
    capacitance_ff_um2 = found["decap_low_pc"] / found["vswl_step_mv"] * 1e6 / area_um2
    assert capacitance_ff_um2 == pytest.approx(3.9, rel=0.10)
    assert 0 < found["decap_low_pc"] <= found["array_low_peak_pc"]


def test_absent_sizes_case_is_absent():
    assert not (CASES / "absent_sizes.toml").exists()
