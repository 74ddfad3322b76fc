import os
import subprocess
import sys
from pathlib import Path

import pytest

from similar_cells import floorplan, linearity

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/static.py"
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import static  # noqa: E402

DAC8 = CASES / "static_dac8.spice"           # every cell's fingers in both orders, with pieces
GARBLED = CASES / "static_garbled.spice"     # cut off in the middle of a finger
SHORT = CASES / "static_sweep_short.txt"     # the sweep stopped after three points
I_U = 7.8431e-6
VDDA = 3.3
LOAD_OHM = 250.0
UNITS = {name: units for name, units, _ in floorplan.cells(6, 2)}
SETTINGS = {"unary_bits": 6, "binary_bits": 2, "full_scale_ma": 2.0, "load_ohm": LOAD_OHM, "kit": "ihp-sg13g2",
            "i_u": I_U}


def picked(path=DAC8):
    _, devices = static.read_netlist(path)
    return static.pick_switches(devices, 6, 2)


def netlist_without(tmp_path, device):
    lines = [line for line in DAC8.read_text().splitlines() if not line.startswith(f"{device} ")]
    path = tmp_path / "dac8.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist_with(tmp_path, line):
    text = DAC8.read_text().replace(".ends", f"{line}\n.ends")
    path = tmp_path / "dac8.spice"
    path.write_text(text)
    return path


def sweep_of(switches, unit=lambda name, code: I_U, vpin=1.05e-4):
    """Sweep rows at the listed codes: each finger of a cell carries unit(name, code) on the side it is on."""
    on = linearity.switched_on(6, 2)
    names = linearity.cell_names(6, 2)
    sweep = {}
    for code in static.CODES:
        row = {"v(code)": float(code), "v(load)": VDDA, "i(vpin)": vpin, "i(vdigital)": -2.5e-3}
        totals = {"ioutp": 0.0, "ioutn": 0.0}
        for k, name in enumerate(names):
            side_on = "ioutp" if on[code, k] else "ioutn"
            for side in static.SIDES:
                for device, order in switches[name][side]:
                    current = unit(name, code) if side == side_on else 0.0
                    row[static.vector(device)] = current if order == "output first" else -current
                    totals[side] += current
        row["v(ioutp)"] = VDDA - LOAD_OHM * totals["ioutp"]
        row["v(ioutn)"] = VDDA - LOAD_OHM * totals["ioutn"]
        sweep[code] = row
    return sweep


def point(ioutp_ma, ioutn_ma, vpin_ma=0.0, digital_ma=0.0):
    return {"v(load)": VDDA, "v(ioutp)": VDDA - LOAD_OHM * 1e-3 * ioutp_ma,
            "v(ioutn)": VDDA - LOAD_OHM * 1e-3 * ioutn_ma, "i(vpin)": 1e-3 * vpin_ma,
            "i(vdigital)": -1e-3 * digital_ma}


# FINGERS

def test_every_cell_has_n_fingers_a_side():
    switches = picked()
    for name, units in UNITS.items():
        assert [len(switches[name][side]) for side in static.SIDES] == [units, units]


def test_both_orders_and_pieces_are_picked():
    switches = picked()
    assert {order for side in static.SIDES for _, order in switches["xu17"][side]} == {"output first", "tail first"}
    assert [device for device, _ in switches["xu17"]["ioutp"]] == ["X276", "X278", "X280", "X282"]
    assert ("X85", "output first") in switches["xu5"]["ioutn"]           # on the piece IOUTN__label5xt1
    assert ("X1020", "tail first") in switches["xb1"]["ioutn"]           # over a continuation line


def test_cascodes_are_not_picked():
    fingers = set(static.fingers(picked()))
    assert len(fingers) == 2 * sum(UNITS.values())
    assert "X1" not in fingers and "X275" not in fingers                 # xb0's and xu17's cascodes


def test_missing_finger_fails(tmp_path):
    _, devices = static.read_netlist(netlist_without(tmp_path, "X283"))
    with pytest.raises(static.BadRun, match="xu17 has 4 \\+ 3 fingers, not 4 \\+ 4"):
        static.pick_switches(devices, 6, 2)


def test_extra_finger_fails(tmp_path):
    path = netlist_with(tmp_path, "X9000 xu17_tail__2 xu17_gp IOUTP__4 VSS sg13_hv_nmos w=2.35u l=0.45u")
    _, devices = static.read_netlist(path)
    with pytest.raises(static.BadRun, match="xu17 has 5 \\+ 4 fingers"):
        static.pick_switches(devices, 6, 2)


def test_finger_of_a_cell_the_converter_lacks_fails(tmp_path):
    path = netlist_with(tmp_path, "X9000 IOUTP xu64_gp xu64_tail VSS sg13_hv_nmos w=2.35u l=0.45u")
    _, devices = static.read_netlist(path)
    with pytest.raises(static.BadRun, match="xu64"):
        static.pick_switches(devices, 6, 2)


# REFERENCE GROUND

def test_reference_nets_are_the_diode_sources_in_either_order():
    _, devices = static.read_netlist(DAC8)
    assert static.pick_reference(devices) == ["VSS__label14xt3321", "VSS__label14xt3323", "VSS", "VSS__label14xt3319"]


def test_netlist_without_the_diode_fails(tmp_path):
    path = tmp_path / "dac8.spice"
    path.write_text(DAC8.read_text().replace("xbias_dsrc", "xbias_other"))
    _, devices = static.read_netlist(path)
    with pytest.raises(static.BadRun, match="0 devices of the IREF diode"):
        static.pick_reference(devices)


def test_diode_source_off_ground_fails(tmp_path):
    path = tmp_path / "dac8.spice"
    path.write_text(DAC8.read_text().replace("VSS__label14xt3323 VSS__label14xt3322", "VSSREF VSS__label14xt3322"))
    _, devices = static.read_netlist(path)
    with pytest.raises(static.BadRun, match="X1022 of the IREF diode has its source on VSSREF"):
        static.pick_reference(devices)


def test_netlist_without_the_ground_port_fails(tmp_path):
    path = tmp_path / "dac8.spice"
    path.write_text(DAC8.read_text().replace(" VDDA VDDD VSS\n", " VDDA VDDD\n", 1))
    with pytest.raises(static.BadRun, match="has the ports"):
        static.read_netlist(path)


def test_reference_nets_are_saved_and_read(tmp_path):
    ports, devices = static.read_netlist(DAC8)
    switches = static.pick_switches(devices, 6, 2)
    reference = static.pick_reference(devices)
    text = static.deck("header.spice", "dac8.spice", ports, switches, SETTINGS, reference)
    assert text.count("v(xdut.vss__label14xt3321)") == 2           # saved and written
    assert "v(xdut.vss)" not in text                                # the port is the deck's ground

    rows = rows_of(sweep_of(switches))
    write_sweep(tmp_path / "sweep.txt", rows)
    with pytest.raises(static.BadRun, match="no column v\\(xdut.vss__label14xt3319\\)"):
        static.read_sweep(tmp_path / "sweep.txt", static.fingers(switches), reference)


@pytest.mark.parametrize("first, second, worst", [(0.4e-3, -0.9e-3, -0.9), (-0.9e-3, 0.4e-3, -0.9),
                                                  (1.3e-3, 0.2e-3, 1.3), (0.2e-3, 1.3e-3, 1.3)])
def test_reference_ground_is_the_source_farthest_from_the_pin(first, second, worst):
    row = {"v(xdut.vss__1)": first, "v(xdut.vss__2)": second}
    assert static.reference_ground(row, ["VSS__1", "VSS", "VSS__2"]) == pytest.approx(worst)


def test_reference_ground_of_the_pin_itself_is_zero():
    assert static.reference_ground({}, ["VSS", "vss"]) == 0


@pytest.mark.parametrize("full_scale_ma, error_pct", [(2.061, 3.05), (1.939, 3.05), (2.0, 0.0)])
def test_full_scale_error_is_against_2_ma_in_either_sense(full_scale_ma, error_pct):
    switches = picked()
    sweep = sweep_of(switches, lambda name, code: I_U * full_scale_ma / (1e3 * 255 * I_U))
    found, _ = static.figures(sweep, switches, SETTINGS, VDDA, ["VSS"])
    assert found["full_scale_ma"] == pytest.approx(full_scale_ma)
    assert found["full_scale_error_pct"] == pytest.approx(error_pct)


# AMMETERS

def test_each_finger_reads_through_an_ammeter_at_its_drain():
    switches = picked()
    text = static.measured_netlist(DAC8, switches)
    lines = text.splitlines()
    assert "X2 vfinger_x2_drain xb0_gp xb0_tail VSS sg13_hv_nmos" in text
    assert "vfinger_x2 IOUTP vfinger_x2_drain 0" in lines
    assert "vfinger_x283 xu17_tail__label18xt3 vfinger_x283_drain 0" in lines     # listed tail first
    assert "vfinger_x1020 xb1_tail vfinger_x1020_drain 0" in lines                # over a continuation line
    assert ("X1020 vfinger_x1020_drain xb1_gn IOUTN VSS sg13_hv_nmos ad=0.799p pd=5.38u as=0.799p ps=5.38u "
            "w=2.35u l=0.45u pre_layout=0") in lines
    assert sum(line.startswith("vfinger_") for line in lines) == 2 * sum(UNITS.values())
    assert lines.index("vfinger_x2 IOUTP vfinger_x2_drain 0") < lines.index(".ends")


def test_coupling_capacitors_are_split_to_ground():
    lines = static.measured_netlist(DAC8, picked()).splitlines()
    assert [line for line in lines if line.startswith("Cw")] == [
        "Cw0a IOUTP 0 1.2e-14", "Cw0b VSS 0 1.2e-14", "Cw1a IOUTN 0 1.2e-14", "Cw1b VSS 0 1.2e-14"]
    assert lines[-1] == ".ends"


def test_capacitor_without_a_value_fails(tmp_path):
    with pytest.raises(static.BadRun, match="not a capacitor between two nets"):
        static.measured_netlist(netlist_with(tmp_path, "Cw9 IOUTP VSS"), picked())


def test_ammeters_leave_other_devices_alone():
    text = static.measured_netlist(DAC8, picked())
    original = [line for line in DAC8.read_text().splitlines() if line.startswith(("X0 ", "X1 ", "X275 "))]
    assert all(line in text.splitlines() for line in original)


def test_ammeter_netlist_reads_back_with_the_same_fingers(tmp_path):
    path = tmp_path / "measured.spice"
    path.write_text(static.measured_netlist(DAC8, picked()))
    ports, devices = static.read_netlist(path)
    assert ports == static.read_netlist(DAC8)[0]
    assert sum(name.lower().startswith("x") for name, _, _ in devices) == len(static.read_netlist(DAC8)[1])


@pytest.mark.parametrize("order, reading, current", [("output first", 2e-6, 2e-6), ("tail first", -2e-6, 2e-6),
                                                     ("tail first", 2e-6, -2e-6)])
def test_finger_current_takes_the_sign_of_its_order(order, reading, current):
    assert static.finger_current({static.vector("X5"): reading}, "X5", order) == current


# NETLIST

def test_garbled_netlist_fails():
    with pytest.raises(static.BadRun, match="line 6"):
        static.read_netlist(GARBLED)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "dac8.spice"
    path.write_text("")
    with pytest.raises(static.BadRun, match="no subcircuit dac8"):
        static.read_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(static.BadRun, match="can't be read"):
        static.read_netlist(tmp_path / "dac8.spice")


def test_unclosed_netlist_fails(tmp_path):
    path = tmp_path / "dac8.spice"
    path.write_text(DAC8.read_text().replace(".ends\n", ""))
    with pytest.raises(static.BadRun, match="never closes"):
        static.read_netlist(path)


def test_wrong_ports_fail(tmp_path):
    path = tmp_path / "dac8.spice"
    path.write_text(DAC8.read_text().replace(" VDDA VDDD VSS", " VDDD VSS"))
    with pytest.raises(static.BadRun, match="has the ports"):
        static.read_netlist(path)


def test_switch_with_three_nets_fails(tmp_path):
    with pytest.raises(static.BadRun, match="3 nets, not 4"):
        static.read_netlist(netlist_with(tmp_path, "X9000 IOUTP xu1_gp xu1_tail sg13_hv_nmos w=2.35u l=0.45u"))


# DECK

def test_deck_sweeps_the_codes_once_with_the_fixtures():
    ports, devices = static.read_netlist(DAC8)
    text = static.deck("header.spice", "dac8.spice", ports, static.pick_switches(devices, 6, 2), SETTINGS)
    assert ("bcode CODE 0 v = pwl(v(INDEX), 0, 0, 1, 0, 2, 3, 3, 3, 4, 4, 5, 4, 6, 127, 7, 127, 8, 128, 9, 128, "
            "10, 252, 11, 252, 12, 255, 13, 255)") in text
    assert ("bbit2 D2 0 v = {vdd}*pwl(v(INDEX), 0, 0, 1, 0, 2, 0, 3, 0, 4, 1, 5, 1, 6, 1, 7, 1, 8, 0, 9, 0, 10, 1, "
            "11, 1, 12, 1, 13, 1)") in text
    assert text.count("\ndc ") == 1 and "dc vindex 0 13 1" in text
    assert ".option klu rshunt=1e12" in text
    assert "vpin ANALOG VDDA 0" in text and "vload LOAD 0 {vdd}" in text
    assert f"iref 0 IREF {4 * I_U!r}" in text
    assert "xdut D7 D6 D5 D4 D3 D2 D1 D0 CLK IOUTP IOUTN IREF VDDA VDDD 0 dac8" in text
    assert text.count("i(v.xdut.vfinger_x283)") == 2             # saved and written


# FIGURES

def test_ideal_converter_reads_no_error():
    switches = picked()
    found, _ = static.figures(sweep_of(switches), switches, SETTINGS, VDDA, ["VSS"])
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["carry_agreement_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["full_scale_ma"] == pytest.approx(1e3 * 255 * I_U)


def test_analog_current_is_a_hand_sum_at_one_point():
    # 1.2 mA + 0.8 mA at the outputs, 0.105 mA at the VDDA pin and 4 I_u of IREF, each once
    sweep = {code: point(0.2, 1.8, 0.1) for code in static.CODES}
    sweep[128] = point(1.2, 0.8, 0.105)
    assert static.analog_current(sweep, LOAD_OHM, 4 * I_U) == pytest.approx(1.2 + 0.8 + 0.105 + 4e3 * I_U)


@pytest.mark.parametrize("first, second, greatest", [(0.105, 0.101, 0.105), (0.101, 0.105, 0.105)])
def test_analog_current_is_the_greatest_over_the_codes(first, second, greatest):
    sweep = {code: point(1.0, 1.0, 0.1) for code in static.CODES}
    sweep[3], sweep[252] = point(1.0, 1.0, first), point(1.0, 1.0, second)
    assert static.analog_current(sweep, LOAD_OHM, 0.0) == pytest.approx(2.0 + greatest)


@pytest.mark.parametrize("first, second", [(2.61, 2.58), (2.58, 2.61)])
def test_digital_current_is_the_greatest_over_the_codes(first, second):
    sweep = {code: point(1.0, 1.0, 0.1, 2.5) for code in static.CODES}
    sweep[3], sweep[252] = point(1.0, 1.0, 0.1, first), point(1.0, 1.0, 0.1, second)
    assert static.digital_current(sweep) == pytest.approx(2.61)


def test_linearity_table_gives_every_code(tmp_path):
    switches = picked()
    sweep = sweep_of(switches, lambda name, code: I_U * (1.01 if name == "xu1" else 1))
    _, result = static.figures(sweep, switches, SETTINGS, VDDA, ["VSS"])
    linearity.write_table(tmp_path / "linearity.csv", result)
    lines = (tmp_path / "linearity.csv").read_text().splitlines()
    assert lines[0] == "code,output_ma,inl_lsb,dnl_lsb" and len(lines) == 257
    assert lines[1].startswith("0,") and lines[1].endswith(",")
    code, output, inl, dnl = lines[5].split(",")
    assert int(code) == 4 and float(inl) == pytest.approx(result.inl[4]) and float(dnl) == pytest.approx(result.dnl[3])


@pytest.mark.parametrize("first, second, worst", [((1.0, 1.05), (0.2, 1.73), 1.93), ((0.2, 1.75), (1.0, 1.07), 2.07)])
def test_full_scale_is_the_code_farthest_from_2_ma(first, second, worst):
    sweep = {code: point(1.0, 1.0) for code in static.CODES}
    sweep[3], sweep[252] = point(*first), point(*second)
    assert static.full_scale(sweep, LOAD_OHM, 2.0) == pytest.approx(worst)


def test_carry_agreement_reads_a_step_that_the_loop_lacks():
    switches = picked()
    sweep = sweep_of(switches)

    # IOUTP at code 4 lower by 0.06 LSB on the load alone
    sweep[4]["v(ioutp)"] += LOAD_OHM * 0.06 * I_U
    found, _ = static.figures(sweep, switches, SETTINGS, VDDA, ["VSS"])
    assert found["carry_agreement_lsb"] == pytest.approx(0.06, rel=1e-3)


def test_loop_takes_each_cell_at_its_side():
    # xu17 carries 5 I_u at code 255 and 4.5 I_u at code 128, where it is on IOUTP
    switches = picked()
    sweep = sweep_of(switches, lambda name, code: I_U * {255: 1.25, 128: 1.125}.get(code, 1) if name == "xu17" else I_U)
    points = static.cell_points(sweep, switches, SETTINGS)
    assert points["xu17"] == [(pytest.approx(sweep[128]["v(ioutp)"]), pytest.approx(4.5 * I_U)),
                              (pytest.approx(sweep[255]["v(ioutp)"]), pytest.approx(5 * I_U))]
    assert points["xu40"][0] == (pytest.approx(sweep[128]["v(ioutn)"]), pytest.approx(4 * I_U))


@pytest.mark.parametrize("error_lsb, fails", [(0.09, False), (0.11, True), (-0.11, True)])
def test_fingers_hold_to_the_load_current(error_lsb, fails):
    switches = picked()
    sweep = sweep_of(switches)
    sweep[127]["v(ioutn)"] -= LOAD_OHM * error_lsb * I_U
    if fails:
        with pytest.raises(static.BadRun, match="at code 127 the switch fingers on IOUTN"):
            static.check_fingers(sweep, switches, SETTINGS)
    else:
        static.check_fingers(sweep, switches, SETTINGS)


def test_cell_without_current_fails():
    switches = picked()
    sweep = sweep_of(switches, lambda name, code: 0.0 if (name, code) == ("xb1", 255) else I_U)
    with pytest.raises(static.BadRun, match="xb1 carries 0 A on IOUTP at code 255"):
        static.cell_points(sweep, switches, SETTINGS)


# SWEEP

def write_sweep(path, rows):
    header = list(rows[0])
    lines = [" ".join(header)] + [" ".join(f"{row[name]!r}" for name in header) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def rows_of(sweep):
    """The sweep's points as the deck writes them."""
    return [{"v-sweep": float(index), "v(index)": float(index), **sweep[code]}
            for index, code in enumerate(static.POINTS)]


def test_sweep_is_read_at_the_listed_codes(tmp_path):
    switches = picked()
    sweep = sweep_of(switches)
    write_sweep(tmp_path / "sweep.txt", rows_of(sweep))
    devices = static.fingers(switches)
    found = static.read_sweep(tmp_path / "sweep.txt", devices)
    assert list(found) == static.CODES
    assert found[128]["v(ioutp)"] == pytest.approx(sweep[128]["v(ioutp)"])


def test_second_point_of_each_code_is_read(tmp_path):
    switches = picked()
    sweep = sweep_of(switches)
    rows = rows_of(sweep)
    rows[4]["v(ioutn)"] += 0.01                                   # code 4 not yet settled at its first point
    write_sweep(tmp_path / "sweep.txt", rows)
    found = static.read_sweep(tmp_path / "sweep.txt", static.fingers(switches))
    assert found[4]["v(ioutn)"] == pytest.approx(sweep[4]["v(ioutn)"])


def test_sweep_at_wrong_codes_fails(tmp_path):
    switches = picked()
    rows = rows_of(sweep_of(switches))
    rows[9]["v(code)"] = 129.0
    write_sweep(tmp_path / "sweep.txt", rows)
    devices = static.fingers(switches)
    with pytest.raises(static.BadRun, match="holds the codes 0 0 3 3 4 4 127 127 128 129 252 252 255 255"):
        static.read_sweep(tmp_path / "sweep.txt", devices)


def test_short_sweep_fails():
    with pytest.raises(static.BadRun, match="holds 3 sweep points, not 14"):
        static.read_sweep(SHORT, ["X1", "X2"])


def test_sweep_without_a_finger_fails():
    with pytest.raises(static.BadRun, match="no column i\\(v.xdut.vfinger_x3\\)"):
        static.read_sweep(SHORT, ["X1", "X2", "X3"])


def test_sweep_with_nan_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SHORT.read_text().replace("7.84310000e-06  0.00000000e+00", "nan  0.00000000e+00", 1))
    with pytest.raises(static.BadRun, match="line 3"):
        static.read_sweep(path, ["X1", "X2"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(static.BadRun, match="not found"):
        static.read_sweep(tmp_path / "sweep.txt", ["X1"])


# COMMAND

def run_bench(tmp_path, netlist=DAC8, extra_path=None):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")

    # CI runs the tests before `make netlists`, so the bench gets a sizes netlist of its own
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(".param i_u=7.8431u\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="")
    if extra_path:
        environment["PATH"] = f"{extra_path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, BENCH, "--sizes", str(sizes)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_failed_simulation_exits_non_zero(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no convergence in dc sweep'\nexit 1\n")
    fake.chmod(0o755)
    done = run_bench(tmp_path, extra_path=tools)
    assert done.returncode != 0
    assert "static: error" in done.stderr and not done.stdout


def test_sweep_of_an_earlier_run_does_not_stand_in(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    (tmp_path / static.SWEEP).write_text(SHORT.read_text())
    done = run_bench(tmp_path, extra_path=tools)
    assert done.returncode != 0 and "not found" in done.stderr


def test_garbled_netlist_exits_non_zero(tmp_path):
    done = run_bench(tmp_path, GARBLED)
    assert done.returncode != 0 and "line 6" in done.stderr


def test_no_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, BENCH], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
