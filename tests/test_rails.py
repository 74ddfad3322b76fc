import tomllib
from pathlib import Path

import pytest

from similar_cells import rails, spice
from similar_cells.kit import SizingError

ROOT = Path(__file__).resolve().parent.parent
SIZES = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
CELLS = {4: 63, 2: 1, 1: 1}


def charges_of(table):
    """A stand-in for the slice runs: (high, low) charges in fC for each slice."""
    return lambda sizes, units, folder: table[units]


# STEP, FOLLOWERS AND DECOUPLING BY HAND

@pytest.mark.parametrize("table, worst_pc", [
    ({1: (6.0, 5.0), 2: (12.0, 11.0), 4: (24.0, 26.0)}, 1.654),    # VSWL worst: 63 x 26 + 11 + 5 fC
    ({1: (5.0, 6.0), 2: (11.0, 12.0), 4: (26.0, 24.0)}, 1.654),    # VSWH worst
])
def test_step_by_hand(monkeypatch, table, worst_pc):
    monkeypatch.setattr(rails, "slice_charges", charges_of(table))
    found = rails.size_rails(SIZES, CELLS, "unused")
    assert max(found["step_charge_high_pc"], found["step_charge_low_pc"]) == pytest.approx(worst_pc)
    assert min(found["step_charge_high_pc"], found["step_charge_low_pc"]) == pytest.approx(1.530)
    assert found["average_current_ua"] == pytest.approx(worst_pc * 200, abs=0.01)          # pC at 200 MHz
    assert found["follower_bias_ua"] == pytest.approx(4 * worst_pc * 200, abs=0.1)
    assert found["decoupling_pf"] == pytest.approx(worst_pc / 0.025, abs=0.01)
    assert max(found["step_high_mv"], found["step_low_mv"]) == pytest.approx(25.0, abs=0.01)
    assert min(found["step_high_mv"], found["step_low_mv"]) == pytest.approx(1.530 / 66.16 * 1e3, abs=0.01)
    assert found["charge_high_4u_fc"] == table[4][0] and found["charge_low_4u_fc"] == table[4][1]


@pytest.mark.parametrize("charge_fc, decoupling_pf", [
    (250.0, 10.0),      # 0.25 pC on 25 mV is the plan's least decoupling
    (251.0, 10.04),     # just past it
    (100.0, 10.0),
])
def test_least_decoupling(monkeypatch, charge_fc, decoupling_pf):
    monkeypatch.setattr(rails, "slice_charges", charges_of({1: (charge_fc, 1.0)}))
    assert rails.size_rails(SIZES, {1: 1}, "unused")["decoupling_pf"] == decoupling_pf


# BAD INPUT

@pytest.mark.parametrize("table", [{1: (0.0, 5.0), 2: (12.0, 11.0), 4: (24.0, 26.0)},
                                   {1: (6.0, 5.0), 2: (12.0, -1.0), 4: (24.0, 26.0)}])
def test_slice_without_charge_fails(monkeypatch, table):
    monkeypatch.setattr(rails, "slice_charges", charges_of(table))
    with pytest.raises(SizingError, match="moves no charge"):
        rails.size_rails(SIZES, CELLS, "unused")


@pytest.mark.parametrize("cells, message", [({3: 1}, "no slice of 3 units"), ({}, "hold no slice"), ({4: 0}, "hold no slice")])
def test_cells_without_a_slice_fail(cells, message):
    with pytest.raises(SizingError, match=message):
        rails.size_rails(SIZES, cells, "unused")


def test_run_without_charge_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda kit, deck, folder, name: {"qb_fall": 3e-10})
    with pytest.raises(SizingError, match="printed no q_rise"):
        rails.slice_charges(SIZES, 4, tmp_path)


# SECOND SIMULATION

def test_slice_of_four_moves_four_unit_charges(tmp_path):
    # The slice of 4 units is a 4-fold copy of the unit slice, so with its own latch and driver its
    # charge must be four times the unit slice's that the sizes file records
    high, low = rails.slice_charges(SIZES, 4, tmp_path)
    recorded = SIZES["rails"]
    assert high == pytest.approx(4 * recorded["charge_high_1u_fc"], rel=0.02)
    assert low == pytest.approx(4 * recorded["charge_low_1u_fc"], rel=0.02)


def test_recorded_step_is_the_sum_of_the_slices():
    recorded = SIZES["rails"]
    for side in ("high", "low"):
        total = sum(count * recorded[f"charge_{side}_{units}u_fc"] for units, count in CELLS.items())
        assert recorded[f"step_charge_{side}_pc"] == pytest.approx(total * 1e-3, abs=1e-4)

