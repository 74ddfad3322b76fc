import tomllib
from pathlib import Path

import pytest

from similar_cells import rails

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


# EDGE CHARGE AGAINST THE LINEAR MODEL

def test_edge_charge_of_two_fingers(tmp_path):
    # The tool fits a driver's charge and one finger's from edges with 1 and 4 fingers. A second
    # simulation with 2 fingers must land on that line.
    sizes = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
    figures = sizes["rails"]
    high, low = rails.edge_charge(KIT, sizes, 2, tmp_path)
    assert high * 1e15 == pytest.approx(figures["driver_charge_high_fc"] + 2 * figures["finger_charge_high_fc"], rel=0.05)
    assert low * 1e15 == pytest.approx(figures["driver_charge_low_fc"] + 2 * figures["finger_charge_low_fc"], rel=0.05)
