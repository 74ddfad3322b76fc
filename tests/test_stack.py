import copy
import tomllib
from pathlib import Path

import pytest

from similar_cells import spice
from similar_cells.kit import SizingError
from similar_cells.stack import DEVICES, QUANTITIES, Stack

ROOT = Path(__file__).resolve().parent.parent
SIZES = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
OUTPUT_MIN = SIZES["bias"]["output_min_v"]


def stack(sizes=SIZES, **changes):
    return Stack.from_sizes(sizes, "tt", OUTPUT_MIN, **changes)


# FROM THE SIZES FILE

def test_from_sizes_reads_biases_and_current():
    unit = stack()
    assert (unit.vcas, unit.vswh, unit.vswl) == (SIZES["bias"]["vcas_v"], SIZES["bias"]["vswh_v"], SIZES["bias"]["vswl_v"])
    assert unit.current_a == pytest.approx(SIZES["unit"]["i_ua"] * 1e-6, rel=1e-12)
    assert stack(vcas=1.9).vcas == 1.9


@pytest.mark.parametrize("key, name", [("vcas_v", "vcas"), ("vswh_v", "vswh"), ("vswl_v", "vswl")])
def test_from_sizes_fails_when_a_bias_is_unset(key, name):
    sizes = copy.deepcopy(SIZES)
    del sizes["bias"][key]
    with pytest.raises(SizingError, match=f"the sizes give no {name}$"):
        stack(sizes)


def test_from_sizes_fails_when_a_change_unsets_a_bias():
    with pytest.raises(SizingError, match="the sizes give no vswh"):
        stack(vswh=None)


# OPERATING POINT

def test_operating_point_of_the_sized_stack(tmp_path):
    # Shows that the failures below come from the missing values alone
    point = stack().operating_point(tmp_path)
    assert point["i_out"] == pytest.approx(SIZES["unit"]["i_ua"] * 1e-6, rel=0.01)
    assert len(point) >= 5 + len(DEVICES) * len(QUANTITIES)


def test_operating_point_fails_on_run_without_values(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *arguments: {})
    with pytest.raises(SizingError, match="operating point at tt printed no i_out, i_off"):
        stack().operating_point(tmp_path)


@pytest.mark.parametrize("dropped", ["v_tail", "source_gds", "switch_gmb"])
def test_operating_point_names_the_missing_value(tmp_path, monkeypatch, dropped):
    run = spice.run

    def without(*arguments):
        found = run(*arguments)
        del found[dropped]
        return found

    monkeypatch.setattr(spice, "run", without)
    with pytest.raises(SizingError, match=f"printed no {dropped}$"):
        stack().operating_point(tmp_path)


# IMPEDANCE

def test_impedance_fails_on_run_without_values(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *arguments: {})
    with pytest.raises(SizingError, match="output sweep at tt printed no r_out"):
        stack().impedance(tmp_path)
