import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from similar_cells import spice

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches/bias_post.py"
KIT = "ihp-sg13g2"
I_U = 7.8431e-6

# Bounds of the bias rows in signoff/dac8.toml, and the figure that each row reads
BOUNDS = {
    "vcas_error_mv": 50, "vswh_error_mv": 50, "vswl_error_mv": 50, "unit_current_error_pct": 1,
    "branch_worst_units": 4, "analog_bias_ua": 130, "decap_margin_pct": 0,
}

TARGETS = {"vcas_v": 2.1, "vswh_v": 2.7, "vswl_v": 1.8}
SIZES = """[unit]
i_ua = 7.8431

[rails]
decoupling_pf = 50.0

[bias_corner.ss]
vcas_v = 2.1
vswh_v = 2.7
vswl_v = 1.8
"""

# Extracted devices of the bias block: one for each branch and the VDDD mirror, which no branch counts
NETLIST = """* bias, extracted by Magic
.subckt bias IREF VBIAS VCAS VSWH VSWL VDDA VDDD VSS
X0 IREF VCAS dsrc VSS sg13_hv_nmos w=2.35u l=0.45u
X1 pa pa VDDA VDDA sg13_hv_pmos w=2u l=2u
X2 VCAS pa VDDA VDDA sg13_hv_pmos w=5u l=2u
X3 refcap refcap VDDD VDDD sg13_hv_pmos w=1.5u l=1u
X4 VDDD VDDD tdrv VSS sg13_hv_nmos w=0.5u l=0.45u
X5 VSWH pb VDDD VDDD sg13_hv_pmos w=480u l=0.5u
X6 VSWL pb VDDD VDDD sg13_hv_pmos w=480u l=0.5u
X7 pb pb VDDD VDDD sg13_hv_pmos w=3.5u l=0.5u
X8 dsrc VBIAS VSS VSS sg13_hv_nmos w=2.35u l=5.435u
.ends
"""


def load_post():
    spec = importlib.util.spec_from_file_location("bias_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def good_values():
    return {"vbias": 1.29, "vcas": 2.11, "vswh": 2.69, "vswl": 1.81, "i_unit": I_U * 1.001, "i_vdda": 27e-6,
            "i_vddd": 2.1e-3, "vbias_plain": 1.2895, "decap_vswh_pf": 56.0, "decap_vswl_pf": 55.0}


def good_currents():
    return {"x0": 4 * I_U, "x1": I_U, "x2": 2.5 * I_U, "x3": 0.75 * I_U, "x4": 0.75 * I_U, "x5": 1e-3, "x6": 1.05e-3,
            "x7": I_U, "x8": 4 * I_U}


def show(currents):
    """Drain currents as ngspice's 'show all : ids' prints them, three devices to a block."""
    lines = [" Vsource: Independent voltage source", "     device                  vdda", "        ids             ?????????", ""]
    names = list(currents)
    for k in range(0, len(names), 3):
        group = names[k:k + 3]
        lines.append(" PSP103VA: A simulator independent device loaded with OSDI")
        lines.append("     device " + " ".join(f"n.xbias.{name}.nsg13_h"[:21].rjust(21) for name in group))
        lines.append("      model " + " ".join(f"xbias.{name}:sg13g2_hv"[:21].rjust(21) for name in group))
        lines.append("        ids " + " ".join(f"{currents[name]:21.6g}" for name in group))
        lines.append("")
    lines += [" Capacitor: Fixed capacitor", "     device          c.xbias.cw12", "        ids             ?????????", ""]
    return "\n".join(lines)


def write_run(folder, values=None, currents=None, netlist=NETLIST, sizes=SIZES):
    folder.mkdir(parents=True, exist_ok=True)
    values = good_values() if values is None else values
    currents = good_currents() if currents is None else currents
    log = [f"{name} = {value:.10e}" for name, value in values.items() if name not in ("decap_vswh_pf", "decap_vswl_pf")]
    log.append(show(currents))
    log += [f"{name} = {values[name]:.10e}" for name in ("decap_vswh_pf", "decap_vswl_pf") if name in values]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
    if sizes is not None:
        (folder / "sizes.toml").write_text(sizes)
    return folder


def run_post(folder, corner="ss", sizes=None):
    sizes = folder / "sizes.toml" if sizes is None else sizes
    return subprocess.run([sys.executable, POST, "--run", folder, "--corner", corner, "--sizes", sizes],
                          capture_output=True, text=True)


def printed(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# FIGURES

def test_figures_of_a_good_run(tmp_path):
    found = printed(run_post(write_run(tmp_path)))
    assert found["vcas_error_mv"] == pytest.approx(10.0, rel=1e-6)
    assert found["vswh_error_mv"] == pytest.approx(10.0, rel=1e-6)
    assert found["vswl_error_mv"] == pytest.approx(10.0, rel=1e-6)
    assert found["vbias_error_mv"] == pytest.approx(0.5, rel=1e-6)
    assert found["unit_current_error_pct"] == pytest.approx(0.1, rel=1e-4)
    assert found["iref_branch_units"] == pytest.approx(4, rel=1e-5)
    assert found["vcas_branch_units"] == pytest.approx(3.5, rel=1e-5)
    assert found["reference_branch_units"] == pytest.approx(1.5, rel=1e-5)
    assert found["branch_worst_units"] == pytest.approx(3.5, rel=1e-5)
    assert found["analog_bias_ua"] == pytest.approx(27 + 4 * 7.8431, rel=1e-5)
    assert found["follower_vswh_ua"] == pytest.approx(1000, rel=1e-5)
    assert found["follower_vswl_ua"] == pytest.approx(1050, rel=1e-5)
    assert found["vddd_ua"] == pytest.approx(2100, rel=1e-5)
    assert found["decap_margin_pct"] == pytest.approx(10, rel=1e-5)


def test_a_rail_below_its_target_reads_positive(tmp_path):
    values = good_values() | {"vswh": 2.64, "vswl": 1.75}
    found = printed(run_post(write_run(tmp_path, values=values)))
    assert found["vswh_error_mv"] == pytest.approx(60, rel=1e-6)
    assert found["vswl_error_mv"] == pytest.approx(50, rel=1e-6)


# WORST VALUES

@pytest.mark.parametrize("vcas_units, reference_units", [(3.5, 3.9), (3.9, 3.5)])
def test_worst_branch_in_both_orders(tmp_path, vcas_units, reference_units):
    currents = good_currents() | {"x1": I_U, "x2": (vcas_units - 1) * I_U, "x3": reference_units / 2 * I_U,
                                  "x4": reference_units / 2 * I_U}
    found = printed(run_post(write_run(tmp_path, currents=currents)))
    assert found["branch_worst_units"] == pytest.approx(3.9, rel=1e-5)


@pytest.mark.parametrize("high, low", [(52.0, 56.0), (56.0, 52.0)])
def test_least_decoupling_in_both_orders(tmp_path, high, low):
    values = good_values() | {"decap_vswh_pf": high, "decap_vswl_pf": low}
    found = printed(run_post(write_run(tmp_path, values=values)))
    assert found["decap_margin_pct"] == pytest.approx(4, rel=1e-5)


# JUST PAST EACH BOUND

def past_bound(figure):
    """Values and currents of a run whose figure lies 0.2 % of the bound's scale past its bound."""
    values, currents = good_values(), good_currents()
    if figure == "vcas_error_mv":
        values["vcas"] = TARGETS["vcas_v"] + 0.0501
    elif figure == "vswh_error_mv":
        values["vswh"] = TARGETS["vswh_v"] - 0.0501
    elif figure == "vswl_error_mv":
        values["vswl"] = TARGETS["vswl_v"] + 0.0501
    elif figure == "unit_current_error_pct":
        values["i_unit"] = I_U * 0.98998
    elif figure == "branch_worst_units":
        currents["x2"] = 3.008 * I_U
    elif figure == "analog_bias_ua":
        values["i_vdda"] = 130.26e-6 - 4 * I_U
    elif figure == "decap_margin_pct":
        values["decap_vswl_pf"] = 49.9
    return values, currents


@pytest.mark.parametrize("figure", sorted(BOUNDS))
def test_just_past_each_bound(tmp_path, figure):
    values, currents = past_bound(figure)
    found = printed(run_post(write_run(tmp_path, values=values, currents=currents)))
    bound = BOUNDS[figure]
    if figure == "decap_margin_pct":
        assert -0.5 < found[figure] < bound
    else:
        assert bound < found[figure] < bound * 1.005


# MISSING OR GARBLED INPUT

def failed(done, message):
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_missing_sizes_file_fails(tmp_path):
    failed(run_post(write_run(tmp_path), sizes=tmp_path / "absent.toml"), "not found")


def test_garbled_sizes_file_fails(tmp_path):
    failed(run_post(write_run(tmp_path, sizes="[unit]\ni_ua =\n")), "can't be read")


def test_unknown_corner_fails(tmp_path):
    failed(run_post(write_run(tmp_path), corner="fs"), "no [bias_corner.fs]")


def test_run_log_without_a_value_fails(tmp_path):
    values = good_values()
    del values["vswl"]
    failed(run_post(write_run(tmp_path, values=values)), "has no vswl")


def test_missing_run_log_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "run.log").unlink()
    failed(run_post(folder), "not found")


def test_unread_current_fails(tmp_path):
    folder = write_run(tmp_path)
    log = (folder / "run.log").read_text().replace(f"{4 * I_U:21.6g}", "?????????".rjust(21), 1)
    (folder / "run.log").write_text(log)
    failed(run_post(folder), "reads ?????????")


def test_device_without_a_current_fails(tmp_path):
    currents = good_currents()
    del currents["x3"]
    failed(run_post(write_run(tmp_path, currents=currents)), "no current of x3")


def test_netlist_without_the_block_fails(tmp_path):
    failed(run_post(write_run(tmp_path, netlist=NETLIST.replace("subckt bias", "subckt other"))), "no devices")


def test_missing_netlist_fails(tmp_path):
    failed(run_post(write_run(tmp_path, netlist=None)), "not found")


def test_netlist_without_a_branch_fails(tmp_path):
    netlist = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X3 ") and not line.startswith("X4 "))
    failed(run_post(write_run(tmp_path, netlist=netlist)), "no device")


def test_no_run_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, POST], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    failed(done, "no run folder")


# NGSPICE'S OWN OUTPUT

def test_currents_from_ngspice_show(tmp_path):
    # The post reads the layout of 'show all : ids' as this ngspice prints it
    deck = "\n".join([
        "* show",
        spice.header(KIT, "tt", 27),
        ".subckt bias a b vdd vss",
        "xmone a a vss vss sg13_hv_nmos w=1u l=1u",
        "xmtwo b a vss vss sg13_hv_nmos w=2u l=1u m=3",
        "xmthree vss a vdd vdd sg13_hv_pmos w=2u l=1u",
        ".ends",
        "vdd vdd 0 3.3",
        "i1 vdd a 10u",
        "vb b 0 1.5",
        "xbias a b vdd 0 bias",
        ".control", "op",
        "let i_two = -i(vb)",
        "print i_two",
        "show all : ids",
        ".endc", ".end", ""])
    found = spice.run(KIT, deck, tmp_path)
    currents = load_post().device_currents((tmp_path / "run.log").read_text())
    assert sorted(currents) == ["xmone", "xmthree", "xmtwo"]
    assert currents["xmone"] == pytest.approx(10e-6, rel=1e-4)
    assert currents["xmtwo"] == pytest.approx(found["i_two"], rel=1e-4)
    assert currents["xmthree"] > 0
