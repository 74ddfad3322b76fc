import tomllib
from pathlib import Path

import pytest

from similar_cells import equations as eq
from similar_cells import process, sizing, spice
from similar_cells.stack import Stack

from decks import KIT, operating_point

ROOT = Path(__file__).resolve().parent.parent


# FIRST GATE VOLTAGES AGAINST THE CELL

def test_first_biases_set_the_planned_node_voltages(tmp_path):
    # The cell at tt with the output at VDDA - 0.5 V: source drain and tail near a third and two thirds of 2.5 V
    sizes = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
    unit, bias = sizes["unit"], sizes["bias"]
    deck = operating_point("unit_cell operating point", "tt", [
        f".include {ROOT / 'cells/unit_cell.spice'}",
        f"ibias 0 vbias {64 * unit['i_ua']}u",
        f"xdiode vbias vbias 0 0 sg13_hv_nmos w={unit['w_um']}u l={unit['l_um']}u m=64",
        f"vcas vcas 0 {bias['vcas_v']}",
        f"vswh vswh 0 {bias['vswh_v']}",
        f"vswl vswl 0 {bias['vswl_v']}",
        "vddd vddd 0 3.3",
        "vd d 0 3.3",
        "vclk clk 0 0",
        "voutp outp 0 2.8",
        "voutn outn 0 3.3",
        "xdut outp outn d clk vbias vcas vswh vswl vddd 0 unit_cell",
    ], {"source_drain": "v(xdut.src)", "tail": "v(xdut.tail)", "i_unit": "-i(voutp)"})
    found = spice.run(KIT, deck, tmp_path)

    assert found["source_drain"] == pytest.approx(bias["source_drain_v"], abs=0.05)
    assert found["tail"] == pytest.approx(bias["tail_v"], abs=0.05)
    assert found["i_unit"] == pytest.approx(unit["i_ua"] * 1e-6, rel=0.01)


# GATE VOLTAGES OF THE SIZES FILE

def test_gates_follow_eq15_eq16_from_the_recorded_overdrives():
    # The sizes round node voltages to 0.1 mV and gates to 1 mV, and the sizing loop stops on a 1 mV change
    sizes = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
    bias = sizes["bias"]
    overdrives = bias["overdrive_source_v"], bias["overdrive_cascode_v"], bias["overdrive_switch_v"]
    excess = eq.saturation_excess(bias["output_min_v"], *overdrives)
    source_drain = bias["overdrive_source_v"] + excess
    tail = source_drain + bias["overdrive_cascode_v"] + excess
    assert bias["saturation_excess_v"] == pytest.approx(excess, abs=2e-4)
    assert bias["source_drain_v"] == pytest.approx(source_drain, abs=2e-4)
    assert bias["eq16_tail_v"] == pytest.approx(tail, abs=2e-4)

    tt = sizing.Process(process.load(ROOT / "design/process.toml"), sizes["unit"]["device"], "tt")
    assert bias["vcas_v"] == pytest.approx(eq.cascode_gate(tt.vt_body(source_drain), bias["output_min_v"], *overdrives), abs=2e-3)
    assert bias["eq16_vswh_v"] == pytest.approx(eq.switch_gate(tt.vt_body(tail), bias["output_min_v"], *overdrives), abs=2e-3)

    # The chosen VSWH is equation 16's, held a follower's headroom below the lowest VDDD
    assert bias["vswh_v"] == pytest.approx(min(bias["eq16_vswh_v"], bias["vddd_v"] - sizing.FOLLOWER_HEADROOM_V), abs=1e-3)


# OUTPUT IMPEDANCE AGAINST A DC SWEEP

def test_eq14_body_form_against_dc_sweep(tmp_path):
    # A second simulation of the reported figure: the stack at tt, output at the minimum output voltage
    sizes = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
    stack = Stack.from_sizes(sizes, "tt", sizes["bias"]["output_min_v"])
    simulated = stack.impedance(tmp_path) / 1e6
    assert sizes["impedance"]["eq14_body_mohm"] == pytest.approx(simulated, rel=0.20)
