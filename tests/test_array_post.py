import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from similar_cells import floorplan, linearity

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches/array_post.py"
CASES = ROOT / "tests/cases"
I_U = 7.8431e-6  # unit current of the cases
UNITS = {name: units for name, units, _ in floorplan.cells(6, 2)}

# Cases in the layout of ngspice's wrdata with wr_vecnames and wr_singlescale, at tt (VDDA 3.3 V).
# Every cell carries its units of I_U at 2.8 V and 3.05 V, except xu17, which carries 5 I_U.
GOOD = CASES / "array_good.txt"
NO_COLUMN = CASES / "array_no_column.txt"  # the good case without xu63
NAN = CASES / "array_nan.txt"              # xu5 reads nan at 3.05 V
GARBLED = CASES / "array_garbled.txt"      # the 3.05 V line cut in half


def wrdata(points, header=lambda name: f"i(vtail_{name})"):
    """A wrdata file of the cells' points, in the order of points and at its first cell's voltages."""
    names = list(points)
    voltages = [voltage for voltage, _ in points[names[0]]]
    lines = ["".join(f" {word:<15}" for word in ["v-sweep"] + [header(name) for name in names])]
    for k, voltage in enumerate(voltages):
        lines.append("".join(f"{value: .8e} " for value in [voltage] + [points[name][k][1] for name in names]))
    return "\n".join(lines) + "\n"


def run_post(folder, vdda="3.3", *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="1")
    environment.pop("SIGNOFF_VDD", None)
    if vdda is not None:
        environment["SIGNOFF_VDD"] = vdda
    return subprocess.run([sys.executable, POST, *options], cwd=ROOT, env=environment, capture_output=True, text=True)


def folder_with(tmp_path, text=None, case=None):
    if case is not None:
        shutil.copy(case, tmp_path / "array_currents.txt")
    else:
        (tmp_path / "array_currents.txt").write_text(text)
    return tmp_path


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


# GOOD RUN

def test_figures_of_xu17_high(tmp_path):
    """Hand values of xu17 at 5 I_U, from the loop's own test.

    INL = 187 / 256 = 0.7305 LSB at code 68, DNL = 2 255 / 256 - 1 = 0.9922 LSB at the step to 68.
    With no output conductance, full scale is 256 I_U = 2.0078 mA.
    """
    found = printed(run_post(folder_with(tmp_path, case=GOOD)))
    assert found == {"inl_lsb": pytest.approx(187 / 256, rel=1e-5), "inl_code": 68,
                     "dnl_lsb": pytest.approx(2 * 255 / 256 - 1, rel=1e-5), "dnl_code": 68,
                     "full_scale_ma": pytest.approx(256 * I_U * 1e3, rel=1e-5)}


def test_tiles_of_xu17_high(tmp_path):
    """xu17 is logical tile (2, 0) and physical (2, 3) in the order (3, 4, 2, 5, 1, 6, 0, 7).

    The unary cells average (62 4 + 5) / (63 4) = 253 / 252 I_U per unit, so xu17 stands at
    1.25 252 / 253 - 1 = +24.51 % and every other tile at 252 / 253 - 1 = -0.3953 %.
    """
    run = folder_with(tmp_path, case=GOOD)
    printed(run_post(run))
    with open(run / "tiles.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 64
    assert sorted((int(row["row"]), int(row["column"])) for row in rows) == [(r, c) for r in range(8) for c in range(8)]
    tiles = {row["cell"]: row for row in rows}
    assert (tiles["xu17"]["row"], tiles["xu17"]["column"]) == ("2", "3")
    assert float(tiles["xu17"]["unit_current_ua"]) == pytest.approx(1.25 * I_U * 1e6, rel=1e-5)
    assert float(tiles["xu17"]["deviation_pct"]) == pytest.approx(100 * (1.25 * 252 / 253 - 1), rel=1e-3)
    assert (tiles["xb0+xb1"]["row"], tiles["xb0+xb1"]["column"]) == ("7", "7")
    for name in ("xu1", "xu63", "xb0+xb1"):
        assert float(tiles[name]["deviation_pct"]) == pytest.approx(100 * (252 / 253 - 1), rel=1e-3)


def test_cell_currents_file_gives_the_same_figures(tmp_path):
    run = folder_with(tmp_path, case=GOOD)
    found = printed(run_post(run))
    points = linearity.read_currents(run / "cell_currents.csv")
    assert points["xu17"] == [(2.8, pytest.approx(5 * I_U)), (3.05, pytest.approx(5 * I_U))]
    assert linearity.loop(points, 3.3, 250).inl_lsb == pytest.approx(found["inl_lsb"], rel=1e-5)


def test_sweep_values_are_the_output_voltages(tmp_path):
    """5 MOhm per unit at ss (VDDA 3.0 V, points 2.5 V and 2.75 V) bows the transfer by about 0.81 LSB.

    The columns come in another order, with the other spelling of an ammeter's current, and the sweep falls.
    """
    points = {name: [(voltage, units * (I_U + (voltage - 2.5) / 5e6)) for voltage in (2.75, 2.5)]
              for name, units in reversed(UNITS.items())}
    found = printed(run_post(folder_with(tmp_path, wrdata(points, lambda name: f"vtail_{name}#branch")), "3.0"))
    expected = linearity.loop(points, 3.0, 250)
    assert found["inl_lsb"] == pytest.approx(expected.inl_lsb, rel=1e-5)
    assert found["inl_lsb"] == pytest.approx(0.8192, rel=0.03)
    assert found["full_scale_ma"] == pytest.approx(1e3 * 255 * (I_U + 0.5 / 5e6) / (1 + 255 * 250 / 5e6), rel=1e-5)


# BROKEN RUNS

def test_missing_column_fails(tmp_path):
    failed(run_post(folder_with(tmp_path, case=NO_COLUMN)), "no column of xu63")


def test_nan_fails(tmp_path):
    failed(run_post(folder_with(tmp_path, case=NAN)), "line 3 has a value that is not a finite number")


def test_garbled_line_fails(tmp_path):
    failed(run_post(folder_with(tmp_path, case=GARBLED)), "line 3 is not 66 numbers")


def test_missing_file_fails(tmp_path):
    failed(run_post(tmp_path), "not found")


def flat_points(voltages=(2.8, 3.05)):
    return {name: [(voltage, units * I_U) for voltage in voltages] for name, units in UNITS.items()}


def test_extra_column_fails(tmp_path):
    points = flat_points()
    points["xu64"] = points["xu63"]
    failed(run_post(folder_with(tmp_path, wrdata(points))), "xu64")


def test_repeated_column_fails(tmp_path):
    text = wrdata(flat_points(), lambda name: "i(vtail_xu5)" if name == "xu6" else f"i(vtail_{name})")
    failed(run_post(folder_with(tmp_path, text)), "two columns of xu5")


def test_foreign_column_fails(tmp_path):
    text = wrdata(flat_points(), lambda name: "v(ioutp)" if name == "xu6" else f"i(vtail_{name})")
    failed(run_post(folder_with(tmp_path, text)), "v(ioutp)")


@pytest.mark.parametrize("voltages, count", [((2.8,), 1), ((2.8, 2.9, 3.05), 3)])
def test_wrong_row_count_fails(tmp_path, voltages, count):
    failed(run_post(folder_with(tmp_path, wrdata(flat_points(voltages)))), f"{count} sweep points, not 2")


def test_empty_file_fails(tmp_path):
    failed(run_post(folder_with(tmp_path, "")), "v-sweep")


def test_sweep_outside_the_swing_fails(tmp_path):
    # The good case's 2.8 V lies below 3.6 - 0.5 V, as when the deck and SIGNOFF_VDD disagree
    failed(run_post(folder_with(tmp_path, case=GOOD), "3.6"), "outside the output swing")


def test_reversed_ammeter_fails(tmp_path):
    points = flat_points()
    points["xu20"] = [(voltage, -current) for voltage, current in points["xu20"]]
    failed(run_post(folder_with(tmp_path, wrdata(points))), "xu20 carries")


def test_no_supply_fails(tmp_path):
    failed(run_post(folder_with(tmp_path, case=GOOD), None), "SIGNOFF_VDD")


def test_bad_floorplan_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[floorplan]\nside = 8\norder = [3, 4, 2, 5, 1, 6, 0, 0]\n")
    failed(run_post(folder_with(tmp_path, case=GOOD), "3.3", "--sizes", str(sizes)), "[floorplan]")
    sizes.write_text("[unit]\ni_ua = 7.8\n")
    failed(run_post(folder_with(tmp_path, case=GOOD), "3.3", "--sizes", str(sizes)), "has no floorplan")
