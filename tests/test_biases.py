import tomllib
from pathlib import Path

import pytest

from similar_cells import spice

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


# FIRST GATE VOLTAGES AGAINST THE CELL

def test_first_biases_set_the_planned_node_voltages(tmp_path):
    # The cell at tt with the output at VDDA - 0.5 V: source drain and tail near a third and two thirds of 2.5 V
    sizes = tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())
    unit, bias = sizes["unit"], sizes["bias"]
    setting = spice.CORNERS["tt"]
    deck = "\n".join([
        "* unit_cell operating point",
        spice.header(KIT, setting["process"], setting["temp"]),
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
        ".control", "op",
        "let source_drain = v(xdut.src)", "let tail = v(xdut.tail)", "let i_unit = -i(voutp)",
        "print source_drain tail i_unit", ".endc", ".end", ""])
    found = spice.run(KIT, deck, tmp_path)

    assert found["source_drain"] == pytest.approx(bias["source_drain_v"], abs=0.05)
    assert found["tail"] == pytest.approx(bias["tail_v"], abs=0.05)
    assert found["i_unit"] == pytest.approx(unit["i_ua"] * 1e-6, rel=0.01)
