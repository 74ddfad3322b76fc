import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
COLUMN_POST = ROOT / "benches/cim_column_post.py"
PATTERN_POST = ROOT / "benches/cim_pattern_post.py"
LIMITS = ROOT / "signoff/cim16.limits.toml"

# Settings of the cases: 16 rows, codes 16 and 255, the mirror input's window 0.5 V under VDDA
SIZES = CASES / "cim16_bench_sizes.toml"
TARGET = CASES / "cim16_bench_target.toml"
I_U = 7.8431e-6
VDDA = 3.3

# A column run in the layout of wrdata. Code 16 steps by 8 uA with level 8 up by 1 uA, code 255 by 122 uA
# with level 4 down by 6.1 uA. IIN sits at 2.95 V and dips to 2.85 V at code 100, and VDDA carries the
# fixture current, I_col and 50 uA of bias. I_CL settles with a time constant of 0.1 ns after x rises
# from 1 ns to 1.1 ns.
LEVELS = CASES / "cim16_bench_levels.txt"
WINDOW = CASES / "cim16_bench_window.txt"
SETTLE = CASES / "cim16_bench_settle.txt"
GARBLED = CASES / "cim16_bench_garbled.txt"  # the levels with a line cut in half

# A pattern run: the preset of ones, then all-zero and all-one, each written and read row by row. Ones
# read I_col and zeros nothing.
PATTERN = CASES / "cim16_bench_pattern.txt"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


COLUMN = load(COLUMN_POST)
PATTERN_MODULE = load(PATTERN_POST)
SETTINGS = COLUMN.read_settings(SIZES, TARGET)


# CASE WRITERS
def wrdata(path, names, rows):
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e}  " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def straight(row_current, errors=None):
    """17 levels of row_current each, with errors {step: A} added."""
    errors = errors or {}
    return [step * row_current + errors.get(step, 0.0) for step in range(17)]


def write_levels(folder, low=None, high=None):
    low = straight(8e-6, {8: 1e-6}) if low is None else low
    high = straight(122e-6, {4: -6.1e-6}) if high is None else high
    rows = []
    for code, levels in ((16, low), (255, high)):
        rows.append([-1, code, 0.0, code * I_U])  # write point
        rows += [[step, code, current, code * I_U] for step, current in enumerate(levels)]
    wrdata(folder / "column_levels.txt", ["v-sweep", "code", "i_cl", "i_in"], rows)


def write_window(folder, v_in=None, overhead=None):
    v_in = v_in or (lambda code: 2.85 if code == 100 else 2.95)
    overhead = overhead or (lambda code: code * I_U / 16 + 50e-6)
    rows = [[code, v_in(code), VDDA, code * I_U, code * I_U + overhead(code)] for code in range(15, 256)]
    wrdata(folder / "column_window.txt", ["v-sweep", "v_in", "v_vdda", "i_in", "i_vdda"], rows)


def write_settle(folder, final=128e-6, tau=0.1e-9, stop=4e-9):
    rows = []
    for time in np.linspace(0, stop, round(stop / 10e-12) + 1):
        x = VDDA * min(max((time - 1e-9) / 0.1e-9, 0), 1)
        current = final * (1 - math.exp(-(time - 1.05e-9) / tau)) if time > 1.05e-9 else 0.0
        rows.append([time, x, current])
    wrdata(folder / "column_settle.txt", ["time", "x", "i_cl"], rows)


def column_run(folder, **changes):
    """The case run with changes; I_CL settles to the level of all rows at code 16 unless told otherwise."""
    write_levels(folder, changes.get("low"), changes.get("high"))
    write_window(folder, changes.get("v_in"), changes.get("overhead"))
    settle = {"final": (changes.get("low") or straight(8e-6, {8: 1e-6}))[-1], **changes.get("settle", {})}
    write_settle(folder, **settle)
    return folder


def figures(folder):
    return COLUMN.figures(folder, SETTINGS)


def post(script, folder, sizes=SIZES, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3")
    return subprocess.run([sys.executable, script, "--sizes", sizes, *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def failed(done, message):
    assert done.returncode != 0
    assert message in done.stderr, done.stderr
    assert " = " not in done.stdout


def limit(spec, bound):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == spec)


# COLUMN: A GOOD RUN
def test_figures_of_the_case_run(tmp_path):
    """Hand values.

    Code 16: LSB 8 uA, level 8 at 65 uA, so INL and DNL 1/8 LSB. Code 255: LSB 122 uA, level 4 at
    481.9 uA, so INL and DNL 0.05 LSB. Gain 128 / (16 I_U) - 1 = +2.0005 % and 1952 / (255 I_U) - 1
    = -2.3995 %. IIN is 50 mV inside the window at code 100. VDDA carries 255 I_U / 16 + 50 uA over the
    fixture at code 255, 0.17500 mA. I_CL is 16 exp(-t / 0.1 ns) LSB from its final value after the
    middle of the x edge, so it enters half an LSB at 0.1 ln 32 = 0.34657 ns.
    """
    for case in (LEVELS, WINDOW, SETTLE):
        shutil.copy(case, tmp_path / case.name.replace("cim16_bench_", "column_"))
    found = printed(post(COLUMN_POST, tmp_path, SIZES, "--target", TARGET))
    assert found["inl_lsb"] == pytest.approx(0.125, rel=1e-6)
    assert found["dnl_lsb"] == pytest.approx(0.125, rel=1e-6)
    assert found["inl_high_lsb"] == pytest.approx(0.05, rel=1e-6)
    assert found["gain_low_pct"] == pytest.approx(100 * (128e-6 / (16 * I_U) - 1), rel=1e-5)
    assert found["gain_high_pct"] == pytest.approx(100 * (1952e-6 / (255 * I_U) - 1), rel=1e-5)
    assert found["gain_error_pct"] == pytest.approx(-found["gain_high_pct"], rel=1e-9)
    assert found["compliance_margin_mv"] == pytest.approx(50, rel=1e-6)
    assert found["overhead_ma"] == pytest.approx(1e3 * (255 * I_U / 16 + 50e-6), rel=1e-5)
    assert found["settle_ns"] == pytest.approx(0.1 * math.log(32), rel=1e-3)
    assert found["settle_end_lsb"] < 1e-6


def test_write_point_of_the_levels_is_no_level(tmp_path):
    """The levels' write point reading a wild current changes nothing."""
    column_run(tmp_path)
    names = ["v-sweep", "code", "i_cl", "i_in"]
    table = COLUMN.read_results(tmp_path / "column_levels.txt", names)
    table["i_cl"][table["v-sweep"] < 0] = 9e-3
    wrdata(tmp_path / "column_levels.txt", names, np.column_stack([table[name] for name in names]))
    assert figures(tmp_path)["inl_lsb"] == pytest.approx(0.125, rel=1e-6)


# COLUMN: WORST OF TWO CODES
@pytest.mark.parametrize("low_error, high_error", [(0.3, 0.1), (0.1, 0.3)])
def test_inl_and_dnl_take_the_worse_code_in_both_orders(tmp_path, low_error, high_error):
    """One level up by e LSB in the middle of each transfer gives INL e and DNL e at that code."""
    run = column_run(tmp_path, low=straight(8e-6, {8: low_error * 8e-6}), high=straight(122e-6, {8: high_error * 122e-6}))
    found = figures(run)
    assert found["inl_lsb"] == pytest.approx(max(low_error, high_error), rel=1e-6)
    assert found["dnl_lsb"] == pytest.approx(max(low_error, high_error), rel=1e-6)
    assert (found["inl_low_lsb"], found["inl_high_lsb"]) == (pytest.approx(low_error), pytest.approx(high_error))


def test_inl_just_past_the_bound(tmp_path):
    """A level 0.51 LSB up reads past the row's 0.5 LSB, and its steps 0.51 LSB too."""
    bound = limit("levels_inl", "max")
    found = figures(column_run(tmp_path, high=straight(122e-6, {5: 0.51 * 122e-6})))
    assert found["inl_lsb"] > bound and found["dnl_lsb"] > limit("levels_dnl", "max")


@pytest.mark.parametrize("low_row, high_row", [(8.4e-6, 122e-6), (7.9e-6, 117e-6)])
def test_gain_takes_the_worse_code_in_both_orders(tmp_path, low_row, high_row):
    found = figures(column_run(tmp_path, low=straight(low_row), high=straight(high_row)))
    errors = [100 * (16 * low_row / (16 * I_U) - 1), 100 * (16 * high_row / (255 * I_U) - 1)]
    assert found["gain_error_pct"] == pytest.approx(max(abs(error) for error in errors), rel=1e-6)
    assert abs(errors[0]) != pytest.approx(abs(errors[1]), rel=0.1)


def test_gain_just_past_the_bound(tmp_path):
    """Rows of 1.051 I_col at code 16 read 5.1 %, past the row's 5 %."""
    found = figures(column_run(tmp_path, low=straight(1.051 * I_U)))
    assert found["gain_error_pct"] == pytest.approx(5.1, rel=1e-6)
    assert found["gain_error_pct"] > limit("gain", "max")


# COLUMN: WINDOW AND OVERHEAD
@pytest.mark.parametrize("code", [16, 255])
def test_least_margin_at_either_end_of_the_sweep(tmp_path, code):
    """IIN 2.83 V at one end of the sweep and 2.86 V at code 100: the least is 30 mV, wherever it lies."""
    v_in = {code: 2.83, 100: 2.86}
    found = figures(column_run(tmp_path, v_in=lambda point: v_in.get(point, 2.95)))
    assert found["compliance_margin_mv"] == pytest.approx(30, rel=1e-6)


@pytest.mark.parametrize("level, margin_mv", [(3.32, -20), (2.78, -20), (2.801, 1)])
def test_margin_is_negative_outside_the_window(tmp_path, level, margin_mv):
    found = figures(column_run(tmp_path, v_in=lambda point: level if point == 200 else 2.95))
    assert found["compliance_margin_mv"] == pytest.approx(margin_mv, rel=1e-6)
    assert (found["compliance_margin_mv"] >= limit("compliance", "min")) == (margin_mv > 0)


def test_write_point_outside_the_window_is_not_judged(tmp_path):
    """The point under code 16 writes the latches; IIN may sit anywhere there."""
    found = figures(column_run(tmp_path, v_in=lambda point: 3.5 if point == 15 else 2.95))
    assert found["compliance_margin_mv"] == pytest.approx(150, rel=1e-6)


def test_overhead_of_0_26_ma_fails_the_row(tmp_path):
    """The stage of R18 that reads 0.26 mA over the fixture, with I_BL nowhere in the sum."""
    found = figures(column_run(tmp_path, overhead=lambda code: 0.26e-3))
    assert found["overhead_ma"] == pytest.approx(0.26, rel=1e-9)
    assert found["overhead_ma"] > limit("overhead_current", "max")


def test_overhead_is_read_at_the_highest_code(tmp_path):
    """1 mA over the fixture at code 254 and none at 255 reads nothing."""
    found = figures(column_run(tmp_path, overhead=lambda code: 1e-3 if code == 254 else 0.0))
    assert found["overhead_ma"] == pytest.approx(0, abs=1e-12)


def test_window_without_every_code_fails(tmp_path):
    column_run(tmp_path)
    lines = (tmp_path / "column_window.txt").read_text().splitlines()
    (tmp_path / "column_window.txt").write_text("\n".join(lines[:50] + lines[51:]) + "\n")
    with pytest.raises(COLUMN.BadRun, match="every code from 16 to 255"):
        figures(tmp_path)


# COLUMN: SETTLING
@pytest.mark.parametrize("tau_ns", [0.05, 2.0])
def test_settling_of_a_known_step(tmp_path, tau_ns):
    found = figures(column_run(tmp_path, settle={"tau": tau_ns * 1e-9, "stop": 30e-9}))
    assert found["settle_ns"] == pytest.approx(tau_ns * math.log(32), rel=2e-3)


def test_settling_just_past_the_bound(tmp_path):
    """A time constant of 5.8 ns enters the band at 20.1 ns, past the row's 20 ns."""
    found = figures(column_run(tmp_path, settle={"tau": 5.8e-9, "stop": 40e-9}))
    assert found["settle_ns"] == pytest.approx(5.8 * math.log(32), rel=2e-3)
    assert found["settle_ns"] > limit("settling", "max")


def test_run_that_ends_before_settling_fails(tmp_path):
    column_run(tmp_path, settle={"tau": 2e-9, "stop": 4e-9})
    with pytest.raises(COLUMN.BadRun, match="at the end of the settling run"):
        figures(tmp_path)


def test_settling_is_judged_against_the_dc_level(tmp_path):
    """A transient that ends 1 LSB off the DC level of all rows has not settled."""
    column_run(tmp_path, settle={"final": 120e-6})
    with pytest.raises(COLUMN.BadRun, match="1 LSB from its final value"):
        figures(tmp_path)


def test_current_that_never_moves_fails(tmp_path):
    column_run(tmp_path)
    rows = [[k * 1e-10, VDDA * min(max(k - 10, 0), 1), 128e-6] for k in range(40)]
    wrdata(tmp_path / "column_settle.txt", ["time", "x", "i_cl"], rows)
    with pytest.raises(COLUMN.BadRun, match="so x did not step it"):
        figures(tmp_path)


def test_x_that_never_rises_fails(tmp_path):
    column_run(tmp_path)
    wrdata(tmp_path / "column_settle.txt", ["time", "x", "i_cl"], [[k * 1e-10, 0.0, 128e-6] for k in range(40)])
    with pytest.raises(COLUMN.BadRun, match="x does not step"):
        figures(tmp_path)


# COLUMN: BAD INPUT
@pytest.mark.parametrize("name", ["column_levels.txt", "column_window.txt", "column_settle.txt"])
def test_missing_results_fail(tmp_path, name):
    column_run(tmp_path)
    (tmp_path / name).unlink()
    failed(post(COLUMN_POST, tmp_path, SIZES, "--target", TARGET), "not found")


@pytest.mark.parametrize("name", ["column_levels.txt", "column_window.txt", "column_settle.txt"])
def test_empty_results_fail(tmp_path, name):
    column_run(tmp_path)
    (tmp_path / name).write_text("")
    failed(post(COLUMN_POST, tmp_path, SIZES, "--target", TARGET), "is empty")


def test_garbled_levels_fail(tmp_path):
    column_run(tmp_path)
    shutil.copy(GARBLED, tmp_path / "column_levels.txt")
    failed(post(COLUMN_POST, tmp_path, SIZES, "--target", TARGET), "line 12 is not 4 numbers")


def test_results_with_other_columns_fail(tmp_path):
    column_run(tmp_path)
    text = (tmp_path / "column_settle.txt").read_text().replace("i_cl", "i_out", 1)
    (tmp_path / "column_settle.txt").write_text(text)
    failed(post(COLUMN_POST, tmp_path, SIZES, "--target", TARGET), "not time x i_cl")


def test_nan_in_the_window_fails(tmp_path):
    column_run(tmp_path, v_in=lambda code: math.nan if code == 40 else 2.95)
    failed(post(COLUMN_POST, tmp_path, SIZES, "--target", TARGET), "not a finite number")


def test_levels_missing_a_step_fail(tmp_path):
    column_run(tmp_path)
    lines = (tmp_path / "column_levels.txt").read_text().splitlines()
    (tmp_path / "column_levels.txt").write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    with pytest.raises(COLUMN.BadRun, match="lack 1 of the 17 steps, first 3 rows"):
        figures(tmp_path)


def test_levels_of_latches_at_zero_fail(tmp_path):
    """Rows whose latches lost their ones carry nothing, and the levels do not rise."""
    column_run(tmp_path, low=[1e-12] * 17)
    with pytest.raises(COLUMN.BadRun, match="does not rise"):
        figures(tmp_path)


def test_no_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, COLUMN_POST], cwd=ROOT, env=environment, capture_output=True, text=True)
    failed(done, "no run folder")


def test_sizes_without_the_codes_fail(tmp_path):
    column_run(tmp_path)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[column]\nrows = 16\nmirror_ratio = 16\ncode_low = 16\n")
    failed(post(COLUMN_POST, tmp_path, sizes, "--target", TARGET), "has no column.code_high")


# PATTERN
def pattern_table(path=PATTERN):
    return PATTERN_MODULE.read_results(path, PATTERN_MODULE.READS[1])


def write_pattern(folder, table):
    names = PATTERN_MODULE.READS[1]
    wrdata(folder / "pattern_reads.txt", names, np.column_stack([table[name] for name in names]))
    return folder


def read_points(table, row):
    """Indices of the points of each read of row, in time order."""
    x = table["x"].astype(int)
    inside = np.nonzero(x == 1 << (row - 1))[0]
    return np.split(inside, np.nonzero(np.diff(inside) > 1)[0] + 1)


def test_good_pattern_run():
    """16 zeros and 16 ones, each read at I_col or nothing: no wrong bit, a margin of half I_col."""
    found = PATTERN_MODULE.judge(PATTERN_MODULE.reads(pattern_table(), 16, 16), 16)
    assert found == {"wrong_bits": 0, "reads": 32, "read_margin_pct": pytest.approx(50)}


@pytest.mark.parametrize("read, level, wrong", [(0, 0.51, 1), (0, 0.5, 0), (0, 0.49, 0),
                                               (1, 0.49, 1), (1, 0.5, 1), (1, 0.51, 0)])
def test_one_flipped_bit(tmp_path, read, level, wrong):
    """Row 7 holds a zero at its first read and a one at its second; a bit reads one above half of I_col."""
    table = pattern_table()
    points = read_points(table, 7)[read]
    table["i_cl"][points] = level * 16 * I_U / 16
    found = printed(post(PATTERN_POST, write_pattern(tmp_path, table)))
    assert found["wrong_bits"] == wrong
    assert (found["wrong_bits"] > limit("pattern", "max")) == bool(wrong)


def test_pattern_case_file_passes_through_the_script(tmp_path):
    shutil.copy(PATTERN, tmp_path / "pattern_reads.txt")
    assert printed(post(PATTERN_POST, tmp_path)) == {"wrong_bits": 0, "reads": 32, "read_margin_pct": 50}


def test_d_changing_while_wl_is_high_fails():
    table = pattern_table()
    high = np.nonzero(table["wl"] == 1 << 4)[0]
    table["d"][high[1]] = 1 - table["d"][high[1]]
    with pytest.raises(PATTERN_MODULE.BadRun, match="D changes while WL5 is high"):
        PATTERN_MODULE.reads(table, 16, 16)


def test_two_rows_read_at_once_fail():
    table = pattern_table()
    table["x"][read_points(table, 3)[0]] += 1 << 9
    with pytest.raises(PATTERN_MODULE.BadRun, match="rows 3, 10 are read at once"):
        PATTERN_MODULE.reads(table, 16, 16)


def test_read_while_a_word_line_is_high_fails():
    table = pattern_table()
    table["wl"][read_points(table, 2)[1]] = 1 << 11
    with pytest.raises(PATTERN_MODULE.BadRun, match="row 2 is read while WL12 is high"):
        PATTERN_MODULE.reads(table, 16, 16)


def test_read_before_any_write_fails():
    """Without the preset, the first read of row 1 comes before its first write."""
    table = pattern_table()
    preset = table["wl"] == 2 ** 16 - 1
    table["wl"][preset] = 0
    first_write = np.nonzero(table["wl"] == 1)[0][0]
    table["x"][1:first_write] = np.where(np.arange(1, first_write) == 1, 1, 0)
    with pytest.raises(PATTERN_MODULE.BadRun, match="row 1 is read at .* before any write"):
        PATTERN_MODULE.reads(table, 16, 16)


def test_row_never_read_holding_one_fails():
    """Reads of row 9 after the all-one pattern removed: its ones are never checked."""
    table = pattern_table()
    table["x"][read_points(table, 9)[1]] = 0
    with pytest.raises(PATTERN_MODULE.BadRun, match="row 9 is never read back holding 1"):
        PATTERN_MODULE.judge(PATTERN_MODULE.reads(table, 16, 16), 16)


def test_mask_that_is_no_mask_fails():
    table = pattern_table()
    table["x"][10] = 0.5
    with pytest.raises(PATTERN_MODULE.BadRun, match="x holds a value that is no mask of 16 rows"):
        PATTERN_MODULE.reads(table, 16, 16)


@pytest.mark.parametrize("text, message", [(None, "not found"), ("", "is empty"),
                                           ("time i_cl i_fixture d wl x\n1e-9 2e-6 1e-4 1\n", "line 2 is not 6 numbers")])
def test_missing_empty_or_garbled_trace_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "pattern_reads.txt").write_text(text)
    failed(post(PATTERN_POST, tmp_path), message)
