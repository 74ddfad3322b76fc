import subprocess
import sys
from pathlib import Path

import pytest

from similar_cells import spice

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches/saturation_post.py"
KIT = "ihp-sg13g2"

# Extracted cell_4u as Magic lists it: source and drain of a symmetric device in either order, latch left out
CELL_4U = """* cell_4u, extracted by Magic
.subckt cell_4u IOUTP IOUTN D CLK VBIAS VCAS VSWH VSWL VDDD VSS
X0 src0 VBIAS VSS VSS sg13_hv_nmos w=2.35u l=5.435u
X1 VSS VBIAS src1 VSS sg13_hv_nmos w=2.35u l=5.435u
X2 src2 VBIAS VSS VSS sg13_hv_nmos w=2.35u l=5.435u
X3 src3 VBIAS VSS VSS sg13_hv_nmos w=2.35u l=5.435u
X4 tail VCAS src0 VSS sg13_hv_nmos w=2.35u l=0.45u
X5 src1 VCAS tail VSS sg13_hv_nmos w=2.35u l=0.45u
X6 tail VCAS src2 VSS sg13_hv_nmos w=2.35u l=0.45u
X7 tail VCAS src3 VSS sg13_hv_nmos w=2.35u l=0.45u
X8 IOUTP gp tail VSS sg13_hv_nmos w=2.35u l=0.45u
X9 tail gp IOUTP__2 VSS sg13_hv_nmos w=2.35u l=0.45u
X10 IOUTP gp tail VSS sg13_hv_nmos w=2.35u l=0.45u
X11 tail gp IOUTP VSS sg13_hv_nmos w=2.35u l=0.45u
X12 tail gn IOUTN VSS sg13_hv_nmos w=2.35u l=0.45u
X13 IOUTN gn tail VSS sg13_hv_nmos w=2.35u l=0.45u
X14 IOUTN gn tail VSS sg13_hv_nmos w=2.35u l=0.45u
X15 tail gn IOUTN VSS sg13_hv_nmos w=2.35u l=0.45u
X16 gp qb VSWH VDDD sg13_hv_pmos w=2u l=0.4u
Cw0 tail VSS 1e-15
.ends
"""
SOURCES, CASCODES, SWITCHES = ["x0", "x1", "x2", "x3"], ["x4", "x5", "x6", "x7"], ["x8", "x9", "x10", "x11"]


def good_margins():
    """V_DS and V_DSsat of every device of CELL_4U: margins of 0.6 V, 0.3 V and 0.7 V by role."""
    table = {}
    for name in SOURCES:
        table[name] = (1.15, 0.55)
    for name in CASCODES:
        table[name] = (0.50, 0.20)
    for name in SWITCHES:
        table[name] = (0.85, 0.15)
    for name in ["x12", "x13", "x14", "x15", "x16"]:
        table[name] = (0.02, 0.90)  # off switches and the driver, which the figures leave out
    return table


def show(table, instance="xcell"):
    """vds and vdss as ngspice's 'show all : vds vdss' prints them, three devices to a block."""
    lines = [" Vsource: Independent voltage source", "     device                 vcellp", "        vds             ?????????",
             "       vdss             ?????????", ""]
    names = list(table)
    for k in range(0, len(names), 3):
        group = names[k:k + 3]
        lines.append(" PSP103VA: A simulator independent device loaded with OSDI")
        lines.append("     device " + " ".join(f"n.{instance}.{name}.nsg13_hv_nmos"[:21].rjust(21) for name in group))
        lines.append("      model " + " ".join(f"{instance}.{name}:sg13g2_hv_nmos"[:21].rjust(21) for name in group))
        lines.append("        vds " + " ".join(f"{table[name][0]:21.6g}" for name in group))
        lines.append("       vdss " + " ".join(f"{table[name][1]:21.6g}" for name in group))
        lines.append("")
    return "\n".join(lines) + "\n"


def write_run(folder, table=None, netlist=CELL_4U, instance="xcell"):
    folder.mkdir(parents=True, exist_ok=True)
    table = good_margins() if table is None else table
    (folder / "run.log").write_text("i_u_error_pct = 0.1\n" + show(table, instance))
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
    return folder


def run_post(folder, instance="xcell", cell="cell_4u", units=4):
    return subprocess.run([sys.executable, POST, "--run", folder, "--instance", instance, "--cell", cell,
                           "--units", str(units)], capture_output=True, text=True)


def printed(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def failed(done, message):
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


# FIGURES

def test_margins_of_a_good_run(tmp_path):
    found = printed(run_post(write_run(tmp_path)))
    assert found["source_margin_v"] == pytest.approx(0.6, abs=1e-9)
    assert found["cascode_margin_v"] == pytest.approx(0.3, abs=1e-9)
    assert found["switch_margin_v"] == pytest.approx(0.7, abs=1e-9)
    assert found["saturation_margin_v"] == pytest.approx(0.3, abs=1e-9)


def test_a_device_in_triode_reads_negative(tmp_path):
    table = good_margins() | {"x2": (0.43, 0.52)}
    found = printed(run_post(write_run(tmp_path, table)))
    assert found["source_margin_v"] == pytest.approx(-0.09, abs=1e-9)
    assert found["saturation_margin_v"] == pytest.approx(-0.09, abs=1e-9)


def test_just_past_the_bound(tmp_path):
    # the rows hold each margin at 0.1 V at least
    table = good_margins() | {"x9": (0.2499, 0.15)}
    found = printed(run_post(write_run(tmp_path, table)))
    assert found["saturation_margin_v"] == pytest.approx(0.0999, abs=1e-9)


# LEAST VALUES

@pytest.mark.parametrize("first, second", [(0.25, 0.35), (0.35, 0.25)])
def test_least_finger_in_both_orders(tmp_path, first, second):
    table = good_margins() | {"x8": (0.15 + first, 0.15), "x11": (0.15 + second, 0.15)}
    found = printed(run_post(write_run(tmp_path, table)))
    assert found["switch_margin_v"] == pytest.approx(0.25, abs=1e-9)
    assert found["saturation_margin_v"] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("source, cascode", [(0.2, 0.3), (0.3, 0.2)])
def test_least_role_in_both_orders(tmp_path, source, cascode):
    table = good_margins()
    for name in SOURCES:
        table[name] = (0.55 + source, 0.55)
    for name in CASCODES:
        table[name] = (0.20 + cascode, 0.20)
    found = printed(run_post(write_run(tmp_path, table)))
    assert found["saturation_margin_v"] == pytest.approx(0.2, abs=1e-9)


def test_unit_cell_with_one_of_each(tmp_path):
    netlist = """.subckt unit_cell IOUTP IOUTN D CLK VBIAS VCAS VSWH VSWL VDDD VSS
X1 src VBIAS VSS VSS sg13_hv_nmos w=2.35u l=5.435u
X6 tail VCAS src VSS sg13_hv_nmos w=2.35u l=0.45u
X8 tail gn IOUTN VSS sg13_hv_nmos w=2.35u l=0.45u
X9 IOUTP gp tail VSS sg13_hv_nmos w=2.35u l=0.45u
.ends
"""
    table = {"x1": (1.17, 0.53), "x6": (0.46, 0.19), "x8": (0.01, 0.9), "x9": (0.88, 0.19)}
    found = printed(run_post(write_run(tmp_path, table, netlist, "xdut"), "xdut", "unit_cell", 1))
    assert found["source_margin_v"] == pytest.approx(0.64, abs=1e-9)
    assert found["cascode_margin_v"] == pytest.approx(0.27, abs=1e-9)
    assert found["switch_margin_v"] == pytest.approx(0.69, abs=1e-9)


# MISSING OR GARBLED INPUT

def test_missing_finger_fails(tmp_path):
    netlist = "\n".join(line for line in CELL_4U.splitlines() if not line.startswith("X10 "))
    failed(run_post(write_run(tmp_path, netlist=netlist)), "3 devices of role switch, not 4")


def test_wrong_count_of_units_fails(tmp_path):
    failed(run_post(write_run(tmp_path), units=2), "4 devices of role source, not 2")


def test_no_units_fails(tmp_path):
    failed(run_post(write_run(tmp_path), units=0), "a cell of 0 units")


def test_device_without_a_value_fails(tmp_path):
    table = good_margins()
    del table["x5"]
    failed(run_post(write_run(tmp_path, table)), "no vds or vdss of x5")


def test_unread_value_fails(tmp_path):
    folder = write_run(tmp_path)
    log = (folder / "run.log").read_text().replace(f"{0.55:21.6g}", "?????????".rjust(21), 1)
    (folder / "run.log").write_text(log)
    failed(run_post(folder), "reads ?????????")


def test_value_that_is_not_a_number_fails(tmp_path):
    folder = write_run(tmp_path)
    log = (folder / "run.log").read_text().replace(f"{0.55:21.6g}", "nan".rjust(21), 1)
    (folder / "run.log").write_text(log)
    failed(run_post(folder), "and vdss nan")


def test_short_row_fails(tmp_path):
    folder = write_run(tmp_path)
    log = (folder / "run.log").read_text().replace(f"{1.15:21.6g}", "", 1)
    (folder / "run.log").write_text(log)
    failed(run_post(folder), "does not match its devices")


def test_run_log_without_the_instance_fails(tmp_path):
    failed(run_post(write_run(tmp_path, instance="xunit")), "no vds of xcell")


def test_missing_run_log_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "run.log").unlink()
    failed(run_post(folder), "not found")


def test_missing_netlist_fails(tmp_path):
    failed(run_post(write_run(tmp_path, netlist=None)), "not found")


def test_netlist_without_the_cell_fails(tmp_path):
    failed(run_post(write_run(tmp_path, netlist=CELL_4U.replace("subckt cell_4u", "subckt other"))),
           "no subcircuit cell_4u")


def test_no_run_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, POST, "--instance", "xcell", "--cell", "cell_4u", "--units", "4"],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    failed(done, "no run folder")


# SECOND SIMULATION

def test_margins_against_node_voltages_and_the_model(tmp_path):
    # A stack of source, cascode and on switch, the switch drawn drain and source swapped as Magic may list it.
    # The post's margins must equal V_DS from the nodes less the model's V_DSsat, and PSP's own vsat.
    cell = """.subckt stack IOUTP VBIAS VCAS gp VSS
X0 src VBIAS VSS VSS sg13_hv_nmos w=2.35u l=5.435u
X1 tail VCAS src VSS sg13_hv_nmos w=2.35u l=0.45u
X2 tail gp IOUTP VSS sg13_hv_nmos w=2.35u l=0.45u
.ends
"""
    deck = "\n".join([
        "* stack", spice.header(KIT, "ss", 85), cell,
        "vout IOUTP 0 2.5", "vbias VBIAS 0 1.293", "vcas VCAS 0 2.19", "vgp gp 0 2.7",
        "xcell IOUTP VBIAS VCAS gp 0 stack",
        ".control", "op",
        "let source_nodes = v(xcell.src) - @n.xcell.x0.nsg13_hv_nmos[vdss]",
        "let cascode_nodes = v(xcell.tail) - v(xcell.src) - @n.xcell.x1.nsg13_hv_nmos[vdss]",
        "let switch_nodes = v(IOUTP) - v(xcell.tail) - @n.xcell.x2.nsg13_hv_nmos[vdss]",
        "let source_model = @n.xcell.x0.nsg13_hv_nmos[vsat]",
        "let source_overdrive = v(VBIAS) - @n.xcell.x0.nsg13_hv_nmos[vth]",
        "let source_vdss = @n.xcell.x0.nsg13_hv_nmos[vdss]",
        "print source_nodes cascode_nodes switch_nodes source_model source_overdrive source_vdss",
        "show all : vds vdss",
        ".endc", ".end", ""])
    found = spice.run(KIT, deck, tmp_path)
    (tmp_path / "cells.spice").write_text(cell)
    margins = printed(run_post(tmp_path, "xcell", "stack", 1))
    assert margins["source_margin_v"] == pytest.approx(found["source_nodes"], abs=1e-5)
    assert margins["cascode_margin_v"] == pytest.approx(found["cascode_nodes"], abs=1e-5)
    assert margins["switch_margin_v"] == pytest.approx(found["switch_nodes"], abs=1e-5)
    assert margins["source_margin_v"] == pytest.approx(found["source_model"], abs=1e-5)

    # hand check of the scale: V_DSsat of a strongly inverted device lies between half and all of its overdrive
    assert 0.5 * found["source_overdrive"] < found["source_vdss"] < found["source_overdrive"]
