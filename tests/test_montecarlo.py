import tomllib
from pathlib import Path

import pytest

from similar_cells import montecarlo
from similar_cells.kit import SizingError

ROOT = Path(__file__).resolve().parent.parent
SIZES = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
KIT = SIZES["target"]["kit"]
UNIT = SIZES["unit"]
DRAIN_V = SIZES["bias"]["source_drain_v"]
SEEDS = range(1, 61)


def samples(corner, folder, seeds=SEEDS):
    return montecarlo.unit_samples(KIT, corner, UNIT["w_um"], UNIT["l_um"], UNIT["i_ua"] * 1e-6, DRAIN_V, folder, seeds=seeds)


# PREDICTION AGAINST MONTE CARLO

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_predicted_spread_within_ten_percent(corner, tmp_path):
    currents = samples(corner, tmp_path)
    assert len(currents) == 60
    predicted = SIZES["predicted"][corner]["gm_id"]
    assert montecarlo.spread(currents) == pytest.approx(predicted, rel=0.10)


def test_mean_current_is_the_unit_current(tmp_path):
    # The diode of 64 units carries 64 I_u, so each unit carries about I_u
    currents = samples("tt", tmp_path, seeds=range(1, 11))
    assert sum(currents) / len(currents) == pytest.approx(UNIT["i_ua"] * 1e-6, rel=0.05)


# FAILURES

def test_run_that_prints_nothing_fails(tmp_path, monkeypatch):
    deck = montecarlo.unit_deck

    def silent(*arguments):
        text = deck(*arguments)
        assert "print i_unit\n" in text
        return text.replace("print i_unit\n", "")

    monkeypatch.setattr(montecarlo, "unit_deck", silent)
    with pytest.raises(SizingError, match="printed no i_unit"):
        samples("tt", tmp_path, seeds=[1])


def test_spread_by_hand():
    # Sample sigma of 1.00 and 1.02 is 0.014142, over the mean of 1.01 gives 1.4002 %
    assert montecarlo.spread([1.00, 1.02]) == pytest.approx(0.014002, rel=1e-4)


@pytest.mark.parametrize("currents", [[], [7.8e-6], [1e-6, -1e-6]])
def test_spread_refuses_too_few_or_non_positive(currents):
    with pytest.raises(SizingError):
        montecarlo.spread(currents)
