import importlib.util
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from similar_cells import netlist, toml_text
from similar_cells.kit import LENGTH_RANGE_UM, WIDTH_RANGE_UM

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv-hdl21/bin/python"
GENERATOR = ROOT / "generators/cim16.py"
SIZES = ROOT / "design/cim16.sizes.toml"
CASES = ROOT / "tests/cases"

ROW_PORTS = ["CL", "X", "WL", "BL", "BLB", "VG", "VDDA", "VDDD", "VSS"]
COLUMN_PORTS = (["IIN", "CL", "D"] + [f"X{k}" for k in range(1, 17)] + [f"WL{k}" for k in range(1, 17)]
                + ["VDDA", "VDDD", "VSS"])
KIT = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rhigh": 3, "cap_cmim": 2}  # kit devices and their terminals
FILES = ["cim16.spice", "cim16_sizes.spice", "cim_row.spice"]


def generate(sizes, out):
    # A missing .venv-hdl21 must fail here rather than skip
    assert PYTHON.is_file(), f"{PYTHON} is missing; make .venv-hdl21/bin/python builds it"
    return subprocess.run([PYTHON, GENERATOR, "--sizes", sizes, "--out", out], cwd=ROOT, capture_output=True, text=True)


def load_generator():
    spec = importlib.util.spec_from_file_location("cim16_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sizes():
    return tomllib.loads(SIZES.read_text())


def split(words):
    """Name, nets, model and parameters of one instance line."""
    name, *nets, model = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    return name, nets, model, {key: value.strip("'") for key, value in params.items()}


def flat(path, cell):
    """Every kit device under cell as (path, model, nets, parameters), subcircuits expanded.

    A device inside an instance is named instance/device, and so is a net that is not one of the instance's ports.
    """
    def expand(cell, outer, prefix):
        ports, lines = netlist.read(path, cell)
        outside = dict(zip(ports, outer))
        found = []
        for words in lines:
            name, nets, model, params = split(words)
            nets = [outside.get(net, prefix + net) for net in nets]
            if model in KIT:
                found.append((prefix + name, model, nets, params))
            else:
                found += expand(model, nets, f"{prefix}{name}/")
        return found

    ports, _ = netlist.read(path, cell)
    return expand(cell, ports, "")


def edited(table, key, value):
    found = sizes()
    if value is None:
        del found[table][key]
    else:
        found[table][key] = value
    return found


def micrometres(value):
    assert value.endswith("u"), value
    return float(value[:-1])


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("absent", "not found"),
    ("garbled", "can't be read"),
    ("cut", "has no [bias] reference_resistor_l_um"),
    ("rows", "but cim16 has 16 rows"),
])
def test_bad_sizes_file_fails_and_writes_nothing(tmp_path, case, message):
    if case == "rows":
        path = tmp_path / "rows.toml"
        path.write_text(toml_text.dump(edited("column", "rows", 17)))
    elif case == "absent":
        path = tmp_path / "absent.toml"
    else:
        path = CASES / f"cim16_netlist_{case}.toml"
    out = tmp_path / "netlists"
    done = generate(path, out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_design_sizes_pass_the_checks():
    load_generator().check(sizes(), "design/cim16.sizes.toml")


@pytest.mark.parametrize("table, key, value, message", [
    ("column", "rows", 15, "but cim16 has 16 rows"),
    ("column", "rows", 17, "but cim16 has 16 rows"),
    ("foot", "parallel", 4.5, "is not an integer"),
    ("mirror", "fingers", 12.0, "is not an integer"),
    ("foot", "series", 3, "does not have the row source's W/L"),
    ("foot", "parallel", 3, "does not have the row source's W/L"),
    ("mirror", "input_units", 15, "not the mirror ratio 16"),
    ("mirror", "output_units", 2, "not the mirror ratio 16"),
    ("row_source", "device", "sg13_lv_nmos", "but the generator draws sg13_hv_nmos"),
    ("mirror", "device", "sg13_hv_nmos", "but the generator draws sg13_hv_pmos"),
    ("bias", "resistor", "rppd", "but the generator draws rhigh"),
    ("switch", "device", None, "has no [switch] device"),
])
def test_sizes_unlike_the_drawn_column_fail(table, key, value, message):
    generator = load_generator()
    with pytest.raises(generator.common.BadInput, match=re.escape(message)):
        generator.check(edited(table, key, value), "sizes.toml")


# DEVICE TABLES

def test_foot_and_mirror_follow_the_sizes_file():
    generator = load_generator()
    changed = sizes()
    changed["row_source"].update(w_um=6.0, l_um=2.5)
    changed["foot"].update(series=2, parallel=2)
    changed["column"]["mirror_ratio"] = 8
    changed["mirror"].update(input_units=8, output_units=1)
    generator.check(changed, "sizes.toml")

    foot = generator.foot_devices(changed)
    assert [(device.w, device.l) for device in foot] == [(6.0, 2.5)] * 4
    upper, lower = ("VG", "VG", "level1", "VSS"), ("level1", "VG", "VSS", "VSS")
    assert [device.nets for device in foot] == [upper, upper, lower, lower]
    units = [device.name for device in generator.mirror_devices(changed) if device.name.startswith(("input", "output"))]
    assert units == [f"input{k}" for k in range(1, 9)] + ["output1"]


def test_transistors_lie_in_the_model_ranges():
    generator = load_generator()
    for cell, parts in generator.parts(sizes()).items():
        for device in parts:
            if getattr(device, "model", "").startswith("sg13_hv_"):
                low, high = LENGTH_RANGE_UM[device.model]
                assert low <= device.l <= high, (cell, device)
                low, high = WIDTH_RANGE_UM[device.model]
                assert low <= device.w / device.fingers <= high, (cell, device)


# NETLISTS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    done = generate(SIZES, out)
    assert done.returncode == 0, done.stderr
    return out


def test_two_runs_give_the_same_bytes(built, tmp_path):
    done = generate(SIZES, tmp_path)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in built.iterdir()) == FILES
    for name in FILES:
        assert (built / name).read_bytes() == (tmp_path / name).read_bytes()
    for cell in ("cim_row", "cim16"):
        first = (built / f"{cell}.spice").read_text().splitlines()[0]
        assert first == f"* {cell}: generated by generators/cim16.py (Hdl21) from design/cim16.sizes.toml"


def test_ports_in_order(built):
    assert netlist.read(built / "cim16.spice", "cim16")[0] == COLUMN_PORTS
    assert netlist.read(built / "cim_row.spice", "cim_row")[0] == ROW_PORTS

    # the column holds the row alone as cim_row.spice draws it
    assert netlist.read(built / "cim16.spice", "cim_row") == netlist.read(built / "cim_row.spice", "cim_row")


def test_sixteen_rows_each_on_its_own_x_and_word_line(built):
    _, lines = netlist.read(built / "cim16.spice", "cim16")
    rows = [split(words) for words in lines if split(words)[2] == "cim_row"]
    assert len(rows) == 16
    for k, (name, nets, _, _) in enumerate(rows, start=1):
        assert dict(zip(ROW_PORTS, nets)) == {"CL": "CL", "X": f"X{k}", "WL": f"WL{k}", "BL": "BL", "BLB": "BLB",
                                              "VG": "VG", "VDDA": "VDDA", "VDDD": "VDDD", "VSS": "VSS"}, name


def test_only_the_x_switches_touch_the_compute_line(built):
    touching = {name: nets for name, _, nets, _ in flat(built / "cim16.spice", "cim16") if "CL" in nets}
    assert sorted(touching) == sorted(f"xrow{k}/xx" for k in range(1, 17))
    for k in range(1, 17):
        assert touching[f"xrow{k}/xx"] == ["CL", f"X{k}", f"xrow{k}/tail", "VSS"]


def test_bit_lines_reach_only_the_access_devices_and_the_drivers(built):
    devices = flat(built / "cim16.spice", "cim16")
    for line, access in (("BL", "xaccessq"), ("BLB", "xaccessqb")):
        touching = sorted(name for name, _, nets, _ in devices if line in nets)
        rows = [name for name in touching if name.startswith("xrow")]
        assert rows == sorted(f"xrow{k}/{access}" for k in range(1, 17))
        assert all(name.startswith("xdriver/") for name in touching if name not in rows)
    drivers = {name: nets for name, _, nets, _ in devices if name.startswith("xdriver/")}
    assert drivers["xdriver/xbln"][0] == drivers["xdriver/xblp"][0] == "BL"
    assert drivers["xdriver/xblbn"][0] == drivers["xdriver/xblbp"][0] == "BLB"


def test_foot_is_sixteen_row_sources_four_high_and_four_wide(built):
    row = {name: params for name, _, _, params in flat(built / "cim_row.spice", "cim_row")}["xsource"]
    foot = [device for device in flat(built / "cim16.spice", "cim16") if device[0].startswith("xfoot/")]
    assert len(foot) == 16
    assert all(model == "sg13_hv_nmos" and params == row for _, model, _, params in foot)
    assert all(nets[1] == "VG" and nets[3] == "VSS" for _, _, nets, _ in foot)

    # four levels of four devices in parallel, chained from VG down to VSS
    levels = {}
    for _, _, nets, _ in foot:
        levels.setdefault(nets[0], []).append(nets[2])
    top = "VG"
    for _ in range(4):
        assert len(levels[top]) == 4 and len(set(levels[top])) == 1, levels
        top = levels[top][0]
    assert top == "VSS"
    assert len(levels) == 4


def test_mirror_has_sixteen_input_units_and_one_output_unit(built):
    unit = sizes()["mirror"]
    devices = {name: (model, nets, params) for name, model, nets, params in flat(built / "cim16.spice", "cim16")}
    units = {name: nets for name, (model, nets, _) in devices.items()
             if model == "sg13_hv_pmos" and nets[1:] == ["xmirror/PG", "VDDA", "VDDA"]}
    inputs = [name for name, nets in units.items() if nets[0] == "IIN"]
    outputs = [name for name, nets in units.items() if nets[0] != "IIN"]
    assert len(inputs) == 16
    assert outputs == ["xmirror/xoutput1"]
    for name in units:
        params = devices[name][2]
        assert (micrometres(params["w"]), micrometres(params["l"]), int(params["ng"])) == (
            unit["w_um"], unit["l_um"], unit["fingers"])

    # the output unit feeds the foot through the cascode
    assert devices["xmirror/xcascode"][1][0] == "VG"
    assert devices["xmirror/xcascode"][1][2] == units["xmirror/xoutput1"][0]


def test_cells_hold_only_kit_devices(built):
    # A model that is neither a kit device nor a cell of the file fails in netlist.read.
    for path, top in ((built / "cim_row.spice", "cim_row"), (built / "cim16.spice", "cim16")):
        seen, waiting = set(), [top]
        while waiting:
            cell = waiting.pop()
            seen.add(cell)
            for words in netlist.read(path, cell)[1]:
                name, nets, model, _ = split(words)
                assert name[0] in "xX", (path.name, cell, words)
                if model in KIT:
                    assert len(nets) == KIT[model], (path.name, cell, words)
                elif model not in seen:
                    waiting.append(model)


def test_resistors_and_miller_capacitor(built):
    passives = [(name, model, nets) for name, model, nets, _ in flat(built / "cim16.spice", "cim16")
                if model in ("rhigh", "cap_cmim")]
    assert sorted(passives) == [
        ("xmirror/xmiller", "cap_cmim", ["xmirror/PG", "IIN"]),
        ("xmirror/xrbias", "rhigh", ["VDDA", "xmirror/NB", "VSS"]),
        ("xmirror/xrreference", "rhigh", ["VDDA", "xmirror/VREF", "VSS"]),
    ]


def test_bench_sizes_carry_the_column(built):
    column, source = sizes()["column"], sizes()["row_source"]
    lines = (built / "cim16_sizes.spice").read_text().splitlines()
    assert lines[0] == "* cim16_sizes: generated by generators/cim16.py from design/cim16.sizes.toml"
    assert all(line.startswith(".param ") for line in lines[1:])
    params = dict(line.removeprefix(".param ").split("=") for line in lines[1:])
    expected = {"i_u": column["i_u_ua"], "i_col_low": column["i_col_low_ua"], "i_col_high": column["i_col_high_ua"],
                "w_source": source["w_um"], "l_source": source["l_um"]}
    for name, value in expected.items():
        assert micrometres(params[name]) == value, name
    assert (int(params["code_low"]), int(params["code_high"])) == (column["code_low"], column["code_high"])
