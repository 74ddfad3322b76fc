import copy
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from similar_cells import drive, spice
from similar_cells.kit import SizingError

from decks import KIT

ROOT = Path(__file__).resolve().parent.parent
SIZES = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
HDL21 = ROOT / ".venv-hdl21/bin/python"
EDGES = ("rise", "fall")


# RULE

@pytest.mark.parametrize("edges, expected", [
    ({"rise": 110.0, "fall": 100.0}, 0.10),
    ({"rise": 100.0, "fall": 110.0}, 0.10),
    ({"rise": 90.0, "fall": 95.0}, -0.05),
])
def test_excess_is_the_slowest_edge(edges, expected):
    assert drive.excess(edges, {"rise": 100.0, "fall": 100.0}, EDGES) == pytest.approx(expected)


def trial_of(excesses, reference=100.0):
    """A stand-in for an edge run: multiple k gives both edges excesses[k - 1] slower than the reference."""
    def trial(multiple):
        if multiple > len(excesses):
            raise SizingError("past the model's ranges")
        return {name: reference * (1 + excesses[multiple - 1]) for name in EDGES}
    return trial


@pytest.mark.parametrize("excesses, multiple", [
    ([0.5, 0.0999], 2),              # just within 10 %
    ([0.5, 0.1001, 0.02], 3),        # just past it, so the next multiple
    ([0.0, 0.5], 1),
])
def test_smallest_multiple_at_the_tolerance(excesses, multiple):
    found, edges, tried = drive.smallest_multiple(trial_of(excesses), {"rise": 100.0, "fall": 100.0}, EDGES)
    assert found == multiple
    assert tried == [round(100 * value, 2) for value in excesses[:multiple]]
    assert edges["rise"] == pytest.approx(100 * (1 + excesses[multiple - 1]))


def test_smallest_multiple_stops_at_the_ranges():
    with pytest.raises(SizingError, match="past the model's ranges"):
        drive.smallest_multiple(trial_of([0.5, 0.3, 0.2]), {"rise": 100.0, "fall": 100.0}, EDGES)


@pytest.mark.parametrize("edges, reference, message", [
    ({"rise": 100.0}, {"rise": 100.0, "fall": 100.0}, "no fall"),
    ({"rise": 100.0, "fall": math.nan}, {"rise": 100.0, "fall": 100.0}, "can't be compared"),
    ({"rise": 100.0, "fall": 100.0}, {"rise": 0.0, "fall": 100.0}, "can't be compared"),
    ({"rise": -5.0, "fall": 100.0}, {"rise": 100.0, "fall": 100.0}, "can't be compared"),
])
def test_excess_refuses_broken_edges(edges, reference, message):
    with pytest.raises(SizingError, match=message):
        drive.excess(edges, reference, EDGES)


def test_excess_refuses_no_edges():
    with pytest.raises(SizingError, match="no edges"):
        drive.excess({"rise": 1.0}, {"rise": 1.0}, ())


@pytest.mark.parametrize("multiple", [0, -1, 1.5, True, "2"])
def test_scaled_takes_whole_multiples(multiple):
    with pytest.raises(SizingError, match="whole number"):
        drive.scaled(SIZES["driver"], multiple)


def test_scaled_keeps_lengths_and_snaps_widths():
    table = drive.scaled({"wn_um": 0.333, "ln_um": 0.45, "wp_um": 1.0, "lp_um": 0.4}, 3)
    assert table == {"wn_um": 1.0, "ln_um": 0.45, "wp_um": 3.0, "lp_um": 0.4}


def test_no_slice_of_three_units():
    with pytest.raises(SizingError, match="no slice of 3 units"):
        drive.tables(3)


def test_unknown_logic_device_fails():
    with pytest.raises(SizingError, match="nokit_nmos"):
        drive.size_drive(SIZES, "nokit_nmos", "sg13_hv_pmos", "unused")


def test_run_without_edge_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda kit, deck, folder, name: {"gate_rise": 7e-11})
    with pytest.raises(SizingError, match="printed no gate_fall"):
        drive.driver_edges(SIZES, SIZES["driver"], 1, tmp_path)


def slice_run(high_set, high_reset, low_set, low_reset):
    edges = {"qb_fall": 2.9e-10, "q_rise": 3.6e-10, "qb_rise": 3.5e-10, "q_fall": 3.3e-10}
    return lambda kit, deck, folder, name: edges | {"high_set": high_set, "high_reset": high_reset,
                                                    "low_set": low_set, "low_reset": low_reset}


@pytest.mark.parametrize("charges", [(-10e-15, -12e-15, 9e-15, 11e-15), (-12e-15, -10e-15, 11e-15, 9e-15)])
def test_slice_charge_is_the_larger_switching(monkeypatch, tmp_path, charges):
    monkeypatch.setattr(spice, "run", slice_run(*charges))
    found = drive.slice_edges(SIZES, SIZES["latch"], SIZES["driver"], 1, tmp_path)
    assert (found["charge_high_fc"], found["charge_low_fc"]) == (12.0, 11.0)
    assert found["q_rise_ps"] == 360.0


@pytest.mark.parametrize("charges", [(0.0, 0.0, 9e-15, 11e-15), (-10e-15, -12e-15, -1e-15, 0.0)])
def test_slice_without_charge_fails(monkeypatch, tmp_path, charges):
    monkeypatch.setattr(spice, "run", slice_run(*charges))
    with pytest.raises(SizingError, match="moved no charge"):
        drive.slice_edges(SIZES, SIZES["latch"], SIZES["driver"], 1, tmp_path)


def test_driver_past_the_width_range_fails(tmp_path):
    # A unit driver of 2.505 um pmos needs 10.02 um in the slice of 4 units, past the model's 10 um
    sizes = copy.deepcopy(SIZES)
    sizes["driver"]["wp_um"] = 2.505
    with pytest.raises(SizingError, match=r"driver of the slice of 4 units .* W = 10\.02 um is outside"):
        drive.size_drive(sizes, "sg13_hv_nmos", "sg13_hv_pmos", tmp_path)


# THE SIZES FILE

@pytest.mark.parametrize("units", [2, 4])
def test_tables_follow_the_recorded_multiples(units):
    record = SIZES["drive"][f"slice_{units}u"]
    latch, driver = drive.tables(units)
    assert SIZES[latch] == drive.scaled(SIZES["latch"], record["latch_multiple"])
    assert SIZES[driver] == drive.scaled(SIZES["driver"], record["driver_multiple"])


@pytest.mark.parametrize("units", [2, 4])
def test_the_multiple_below_the_chosen_one_misses(units):
    # The search stops at the first multiple within the tolerance, so every one before it missed
    record, tolerance = SIZES["drive"][f"slice_{units}u"], 100 * SIZES["drive"]["tolerance"]
    for key, multiple in (("driver_excess_pct", record["driver_multiple"]), ("latch_excess_pct", record["latch_multiple"])):
        assert len(record[key]) == multiple
        assert record[key][-1] <= tolerance
        assert all(value > tolerance for value in record[key][:-1])


# SECOND SIMULATION, THE GENERATED CELLS

CELL_NAMES = {1: "unit_cell", 2: "cell_2u", 4: "cell_4u"}


def cell_deck(netlists):
    """The generated cells on ideal lines at tt, each gate's edges timed from the falling edge of CLK."""
    bias, unit = SIZES["bias"], SIZES["unit"]
    setting = spice.CORNERS["tt"]
    vdd = setting["vdd"]
    low, high = bias["vswl_v"], bias["vswh_v"]
    lines = ["* generated cells' gate edges", spice.header(KIT, "tt", setting["temp"])]
    lines += [f".include {Path(netlists, name + '.spice')}" for name in CELL_NAMES.values()]
    lines += [f"ibias 0 vbias {64 * unit['i_ua']}u",
              f"xdiode vbias vbias 0 0 sg13_hv_nmos w={unit['w_um']}u l={unit['l_um']}u m=64",
              f"vcas vcas 0 {bias['vcas_v']}", f"vswh vswh 0 {high}", f"vswl vswl 0 {low}", f"vddd vddd 0 {vdd}",
              f"vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)", f"vd d 0 pulse(0 {vdd} 0.8n 50p 50p 4.95n 10n)",
              f"vout out 0 {vdd - 0.5}"]
    lines += [f"x{units} out out d clk vbias vcas vswh vswl vddd 0 {name}" for units, name in CELL_NAMES.items()]
    lines += [".control", "tran 5p 10.5n"]
    for units in CELL_NAMES:
        lines += [f"meas tran rise{units} trig v(clk) val={vdd / 2} fall=1 targ v(x{units}.gp) val={low + 0.9 * (high - low)} rise=1",
                  f"meas tran fall{units} trig v(clk) val={vdd / 2} fall=2 targ v(x{units}.gp) val={low + 0.1 * (high - low)} fall=1"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def slowest_against_unit(found):
    """The slowest gate edge of cell_2u and of cell_4u against unit_cell's, as fractions."""
    return {units: max(found[f"{edge}{units}"] / found[f"{edge}1"] - 1 for edge in EDGES) for units in (2, 4)}


def test_generated_cells_switch_within_the_tolerance(tmp_path):
    # The generator's own netlists, latch to switch gate, on another deck than the tool's
    found = spice.run(KIT, cell_deck(ROOT / "cells"), tmp_path, "cells")
    for units, value in slowest_against_unit(found).items():
        assert value <= drive.EDGE_TOLERANCE, f"the slice of {units} units is {value:.1%} slower than unit_cell"


def test_unit_drive_in_the_larger_cells_is_past_the_tolerance(tmp_path):
    # The cells as they were, each with the unit slice's latch and driver
    assert HDL21.is_file(), f"{HDL21} is missing; make .venv-hdl21/bin/python builds it"
    text = (ROOT / "design/dac8.sizes.toml").read_text()
    for table in ("latch", "driver"):
        unit = "\n".join(f"{key} = {value!r}" for key, value in SIZES[table].items())
        for suffix in ("_2u", "_4u"):
            text = re.sub(rf"(?m)^\[{table}{suffix}\]\n(?:\w+ = .*\n)+", f"[{table}{suffix}]\n{unit}\n", text)
    sizes = tmp_path / "unit_drive.sizes.toml"
    sizes.write_text(text)
    netlists = tmp_path / "netlists"
    done = subprocess.run([HDL21, ROOT / "generators/netlists.py", "--sizes", sizes, "--out", netlists], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "w='8u'" not in (netlists / "cell_4u.spice").read_text()

    found = spice.run(KIT, cell_deck(netlists), tmp_path / "run", "cells")
    for units, value in slowest_against_unit(found).items():
        assert value > drive.EDGE_TOLERANCE, f"the slice of {units} units is only {value:.1%} slower than unit_cell"
