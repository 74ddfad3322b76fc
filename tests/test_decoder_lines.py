import subprocess
import tomllib
from pathlib import Path

import pytest

from similar_cells import netlist, segmentation, spice

from decks import KIT, operating_point

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv-hdl21/bin/python"
GENERATOR = ROOT / "generators/decoder.py"
SUPPLIES = {"VDDD", "VSS"}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    # A missing .venv-hdl21 must fail here rather than skip
    assert PYTHON.is_file(), f"{PYTHON} is missing; make .venv-hdl21/bin/python builds it"
    out = tmp_path_factory.mktemp("netlists")
    done = subprocess.run([PYTHON, GENERATOR, "--out", out], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def output_ports(path, cell):
    """Ports that a transistor drives on its drain or source, other than the supplies."""
    ports, devices = netlist.read(path, cell)
    driven = {node for words in devices for node in (words[1], words[3])}
    return [port for port in ports if port in driven and port not in SUPPLIES]


def sizes():
    return tomllib.loads((ROOT / "design/dac8.sizes.toml").read_text())


# CONTROL LINES

INVERTER = """* an inverter
.SUBCKT inverter
+ A Y VDDD VSS
xmp
+ Y A VDDD VDDD
+ sg13_hv_pmos
+ w='1u' l='0.4u'
xmn Y A VSS VSS sg13_hv_nmos w='0.5u' l='0.45u'
.ENDS
"""


def test_output_ports_of_an_inverter(tmp_path):
    # A is only a gate and VDDD and VSS are supplies, so Y alone counts
    path = tmp_path / "inverter.spice"
    path.write_text(INVERTER)
    assert output_ports(path, "inverter") == ["Y"]


def test_output_ports_of_a_missing_cell(tmp_path):
    path = tmp_path / "inverter.spice"
    path.write_text(INVERTER)
    with pytest.raises(ValueError, match="has no subcircuit row_decoder"):
        output_ports(path, "row_decoder")


def test_row_column_lines_are_the_decoders_outputs(netlists):
    split = sizes()["segmentation"]
    rows = output_ports(netlists / "row_decoder.spice", "row_decoder")
    columns = output_ports(netlists / "column_decoder.spice", "column_decoder")

    # 7 lines from each 3-bit decoder
    assert rows == [f"ROW{k}" for k in range(1, 8)]
    assert columns == [f"COLUMN{k}" for k in range(1, 8)]
    assert split["lines_row_column"] == 14
    assert len(rows) + len(columns) == split["lines_row_column"]
    assert split["lines_row_column"] == segmentation.control_lines(split["chosen_unary_bits"], 2)


def test_3d_lines_are_the_tools_count():
    split = sizes()["segmentation"]
    assert split["lines_3d"] == segmentation.control_lines(split["chosen_unary_bits"], 3)


def test_committed_decoders_have_the_same_outputs(netlists):
    for cell in ("row_decoder", "column_decoder"):
        assert output_ports(ROOT / f"cells/{cell}.spice", cell) == output_ports(netlists / f"{cell}.spice", cell)


# LOCAL GATE

def truth_table_deck(path, corner):
    """One local_gate for each of the 8 inputs, solved in one operating point."""
    ports, _ = netlist.read(path, "local_gate")
    elements = [f".include {path}", f"vdd VDDD 0 {spice.CORNERS[corner]['vdd']}"]
    for k in range(8):
        levels = {"ROW_NEXT": k >> 2 & 1, "ROW": k >> 1 & 1, "COLUMN": k & 1}
        nodes = {name: "VDDD" if level else "0" for name, level in levels.items()}
        nodes.update(ON=f"on{k}", VDDD="VDDD", VSS="0")
        elements.append(f"x{k} " + " ".join(nodes[port] for port in ports) + " local_gate")
    results = {f"level{k}": f"v(on{k})/v(VDDD)" for k in range(8)}
    return operating_point(f"local_gate truth table at {corner}", corner, elements, results)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_local_gate_truth_table(netlists, tmp_path, corner):
    found = spice.run(KIT, truth_table_deck(netlists / "local_gate.spice", corner), tmp_path, "local_gate")
    for k in range(8):
        row_next, row, column = k >> 2 & 1, k >> 1 & 1, k & 1
        on = row_next or (row and column)
        level = found[f"level{k}"]
        assert level > 0.9 if on else level < 0.1, f"ROW_NEXT={row_next} ROW={row} COLUMN={column}: ON at {level:.3f} of VDDD"
