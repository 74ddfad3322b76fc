import tomllib
import subprocess
import sys
from pathlib import Path

import pytest

from similar_cells import process, sizing, spice
from similar_cells.kit import SizingError

from decks import KIT, operating_point

ROOT = Path(__file__).resolve().parent.parent
TOOL = Path(sys.executable).with_name("similar-cells")

VT = 0.6         # V
BETA = 200e-6    # A/V2
STEP = 0.005     # V, as the process sweep


def square_law_sweep():
    """I = beta / 2 (V - V_T)^2 above V_T and nothing below, from 0 to 3.3 V."""
    gate = [k * STEP for k in range(661)]
    current = [BETA / 2 * (v - VT) ** 2 if v > VT else 0.0 for v in gate]
    return gate, current


# EXTRACTION

def test_threshold_recovers_vt_and_beta():
    vt, beta = process.threshold(*square_law_sweep())
    assert vt == pytest.approx(VT, abs=1e-6)
    assert beta == pytest.approx(BETA, rel=1e-6)


def test_threshold_refuses_a_flat_sweep():
    gate, current = square_law_sweep()
    with pytest.raises(SizingError, match="no rising drain current"):
        process.threshold(gate, [0.0] * len(gate))


@pytest.mark.parametrize("overdrive", [0.2, 0.5, 1.0, 2.0])
def test_gm_over_id_on_the_sweep_grid(overdrive):
    # gm / I = beta (V - V_T) / (beta / 2 (V - V_T)^2) = 2 / (V - V_T): 10, 4, 2 and 1 per V
    target = BETA / 2 * overdrive ** 2
    assert process.gm_over_id(*square_law_sweep(), [target]) == [pytest.approx(2 / overdrive, rel=1e-6)]


def test_gm_over_id_between_grid_points():
    # 0.3023 V above V_T lies between sweep points, 2 / 0.3023 = 6.616 per V
    target = BETA / 2 * 0.3023 ** 2
    assert process.gm_over_id(*square_law_sweep(), [target]) == [pytest.approx(2 / 0.3023, rel=1e-3)]


def test_gm_over_id_keeps_target_order():
    high, low = BETA / 2 * 1.0 ** 2, BETA / 2 * 0.2 ** 2
    assert process.gm_over_id(*square_law_sweep(), [high, low]) == [pytest.approx(2.0, rel=1e-6), pytest.approx(10.0, rel=1e-6)]


def test_gm_over_id_refuses_current_past_the_sweep():
    top = BETA / 2 * (3.3 - VT) ** 2
    with pytest.raises(SizingError, match="does not reach"):
        process.gm_over_id(*square_law_sweep(), [2 * top])


# PROCESS FILE

def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(SizingError, match="is missing"):
        process.load(tmp_path / "process.toml")


def test_load_refuses_garbled_file():
    with pytest.raises(SizingError, match="is not valid TOML"):
        process.load(ROOT / "tests/cases/garbled_process.toml")


# COMMAND

def test_process_command_refuses_unknown_kit(tmp_path):
    output, work = tmp_path / "process.toml", tmp_path / "work"
    done = subprocess.run([TOOL, "process", "--kit", "nokit", "--output", output, "--work", work],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "kit nokit is not supported" in done.stderr
    assert not output.exists()
    assert not work.exists()


# PROCESS DATA AGAINST A SECOND SIMULATION

@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_gm_id_of_sized_unit_against_operating_point(corner, tmp_path):
    # The kit model's own gm and ids at the unit's operating point, diode-connected at I_u
    sizes = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
    unit = sizes["unit"]
    deck = operating_point("unit operating point", corner, [
        f"iref 0 gate {unit['i_ua']}u",
        f"vdrain drain 0 {process.SWEEP_VDS_V}",
        f"xunit drain gate 0 0 sg13_hv_nmos w={unit['w_um']}u l={unit['l_um']}u",
        f"xmirror gate gate 0 0 sg13_hv_nmos w={unit['w_um']}u l={unit['l_um']}u",
    ], {"gm_id": "@n.xunit.nsg13_hv_nmos[gm] / @n.xunit.nsg13_hv_nmos[ids]"})
    simulated = spice.run(KIT, deck, tmp_path)["gm_id"]

    data = process.load(ROOT / "design/process.toml")
    table = sizing.Process(data, "sg13_hv_nmos", corner)
    predicted = table.gm_id(unit["l_um"], unit["i_ua"] * unit["l_um"] / unit["w_um"])
    assert predicted == pytest.approx(simulated, rel=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_square_law_gate_voltage_against_operating_point(corner, tmp_path):
    # V_T + overdrive from the fitted square law against the diode's simulated V_GS at I_u
    sizes = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
    unit = sizes["unit"]
    deck = operating_point("unit gate voltage", corner, [
        f"iref 0 gate {unit['i_ua']}u",
        f"xdiode gate gate 0 0 sg13_hv_nmos w={unit['w_um']}u l={unit['l_um']}u",
    ], {"vgs": "v(gate)"})
    simulated = spice.run(KIT, deck, tmp_path)["vgs"]

    table = sizing.Process(process.load(ROOT / "design/process.toml"), "sg13_hv_nmos", corner)
    predicted = table.vt(unit["l_um"]) + sizes["predicted"][corner]["overdrive_v"]
    assert predicted == pytest.approx(simulated, abs=0.03)
