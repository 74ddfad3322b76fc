import math
import time
from pathlib import Path

from . import equations as eq
from . import drive, floorplan, rails, segmentation
from .kit import DEVICES, SizingError, check_ranges, kit_root, snap
from .process import load
from .stack import Stack
from .toml_text import dump, read

CASCODE_LENGTH_UM = 0.45     # kit minimum for sg13_hv_nmos
SWITCH_LENGTH_UM = 0.45
OFF_MARGIN_V = 0.4           # off switch gate below its threshold at the tail node
DRIVE_OVERDRIVE_V = 0.3      # least overdrive of the driver's nmos, gate at VDDD and source at VSWL
FOLLOWER_HEADROOM_V = 0.3    # VSWH below VDDD, for the pull-up of its follower

# Latch and driver of the unit slice. The driver's pmos is wide and its nmos narrow, so its outputs
# rise faster than they fall and the switch gates cross high. The larger slices scale both (drive.py).
LATCH = {"wn_um": 0.6, "ln_um": 0.45, "wp_um": 1.0, "lp_um": 0.4}
DRIVER = {"wn_um": 1.0, "ln_um": 0.45, "wp_um": 2.0, "lp_um": 0.4}

TARGET_KEYS = {
    "converter": ["resolution_bits", "unary_bits", "binary_bits", "full_scale_ma", "unary_weight"],
    "linearity": ["inl_lsb", "yield", "unit_sigma_max", "unit_sigma_design", "sizing_corner", "sizing_temp_c"],
    "supply": ["vdda_min_v", "vdda_nom_v", "vdda_max_v", "vddd_min_v", "output_swing_v", "saturation_margin_v"],
    "output": ["load_ohm", "z_lsb_design_mohm"],
    "devices": ["kit", "source", "logic_n", "logic_p"],
    "cost": ["unit_area_um2", "slice_area_um2", "decoder_3to7_area_um2"],
}


# TARGET

def load_target(path):
    target = read(path, TARGET_KEYS, "see design/dac8.target.toml")
    for table, keys in TARGET_KEYS.items():
        for key in keys:
            value = target[table][key]
            wanted = str if table == "devices" or key == "sizing_corner" else (int, float)
            if not isinstance(value, wanted) or isinstance(value, bool):
                raise SizingError(f"{path}: {table}.{key} = {value!r} has the wrong type")
    converter = target["converter"]
    if converter["unary_bits"] + converter["binary_bits"] != converter["resolution_bits"]:
        raise SizingError(f"{path}: unary and binary bits do not add up to the resolution")
    if converter["unary_weight"] != 2 ** converter["binary_bits"]:
        raise SizingError(f"{path}: a unary cell must weigh 2^binary_bits units")
    for key in ("full_scale_ma", "inl_lsb", "unit_sigma_max", "unit_sigma_design"):
        table = "converter" if key == "full_scale_ma" else "linearity"
        if target[table][key] <= 0:
            raise SizingError(f"{path}: {table}.{key} must be positive")
    if not 0 < target["linearity"]["yield"] < 1:
        raise SizingError(f"{path}: linearity.yield lies between 0 and 1")
    for key in ("source", "logic_n", "logic_p"):
        if target["devices"][key] not in DEVICES:
            raise SizingError(f"{path}: devices.{key} = {target['devices'][key]} is not a device the tool knows")
    kit_root(target["devices"]["kit"])
    return target


# PROCESS DATA

def _between(points, x):
    """Linear interpolation in a sorted list of (x, y)."""
    if not points[0][0] <= x <= points[-1][0]:
        raise SizingError(f"{x:.4g} lies outside the swept range {points[0][0]:g} to {points[-1][0]:g}")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Process:
    def __init__(self, data, device, corner):
        if data["kit"] is None:
            raise SizingError("process data names no kit")
        try:
            self.lengths = data["device"][device]["l_um"]
            self.density = data["device"][device]["density_ua"]
            self.sweep = data["device"][device][corner]
            self.mismatch = data["mismatch"][device]
        except KeyError as error:
            raise SizingError(f"process data has no {error.args[0]} for {device} at {corner}") from None
        self.body = data["body"].get(device, {})
        self.corner = corner

    def vt(self, l_um):
        return _between(list(zip(self.lengths, self.sweep["vt_v"])), l_um)

    def kp(self, l_um):
        return _between(list(zip(self.lengths, self.sweep["kp_ua_v2"])), l_um) * 1e-6

    def gm_id(self, l_um, density_ua):
        """gm/ID at a drain current per square, interpolated in log density and in length."""
        x = math.log(density_ua)
        logs = [math.log(value) for value in self.density]
        by_length = [_between(list(zip(logs, row)), x) for row in self.sweep["gm_id"]]
        return _between(list(zip(self.lengths, by_length)), l_um)

    def vt_body(self, vsb_v):
        if self.corner not in self.body:
            raise SizingError(f"process data has no body effect at {self.corner}")
        return _between(list(zip(self.body["vsb_v"], self.body[self.corner]["vt_v"])), vsb_v)


# UNIT SOURCE

def unit_spread(process, w_um, l_um, current_a):
    """Both forms of equation 7 for a source of W by L at a current, at the process's corner."""
    mismatch = process.mismatch
    area = w_um * l_um
    sigma_vt = eq.threshold_spread(mismatch["a_vt_mv_um"], area)
    sigma_beta = eq.beta_spread(mismatch["a_beta_pct_um"], area, w_um, l_um, mismatch["sigma_w_nm"], mismatch["sigma_l_nm"])
    overdrive = math.sqrt(2 * current_a / (process.kp(l_um) * w_um / l_um))
    gm_id = process.gm_id(l_um, current_a * 1e6 * l_um / w_um)
    return {"square_law": eq.current_spread(sigma_beta, sigma_vt, overdrive), "gm_id": eq.current_spread_gm_id(sigma_beta, sigma_vt, gm_id),
            "overdrive_v": overdrive, "gm_id_per_v": gm_id}


def size_unit(target, tt, sizing, current_a, overdrive_v, sigma_target):
    """Equations 12, 10 and 13 in turn, until W and L settle: W/L at the overdrive, area at the sizing corner."""
    device = target["devices"]["source"]
    mismatch = sizing.mismatch
    l_um = 4.0
    for _ in range(50):
        aspect = eq.aspect_ratio(current_a, tt.kp(l_um), overdrive_v)
        gm_id = sizing.gm_id(l_um, current_a * 1e6 / aspect)
        edge = (mismatch["sigma_w_nm"] * 1e-3 / math.sqrt(aspect * l_um * l_um)) ** 2 + (mismatch["sigma_l_nm"] * 1e-3 / l_um) ** 2
        if edge >= sigma_target ** 2:
            raise SizingError("the kit's width and length spreads alone exceed the target spread")
        area = eq.minimum_area_gm_id(mismatch["a_vt_mv_um"], mismatch["a_beta_pct_um"], gm_id, math.sqrt(sigma_target ** 2 - edge))
        w_um, new_length = eq.width_and_length(area, aspect)
        check_ranges(device, snap(w_um, up=True), snap(new_length, up=True))
        settled = abs(new_length - l_um) < 1e-4
        l_um = new_length
        if settled:
            break
    w_um, l_um = snap(w_um, up=True), snap(l_um, up=True)

    # Grow L on the grid until the gm/ID form meets the target at the sizing corner
    for _ in range(200):
        if unit_spread(sizing, w_um, l_um, current_a)["gm_id"] <= sigma_target:
            break
        l_um = snap(l_um + 0.05)
        check_ranges(device, w_um, l_um)
    else:
        raise SizingError("no length within the model's range meets the target spread")
    return w_um, l_um, area, aspect


# GATE VOLTAGES AND IMPEDANCE

def driver_low_limit(vddd_v, slow):
    """Highest VSWL that the driver's nmos still pulls down to, with its body at VSS, at the slow corner."""
    level = vddd_v
    for _ in range(100):
        level = vddd_v - slow.vt_body(min(max(level, 0.0), slow.body["vsb_v"][-1])) - DRIVE_OVERDRIVE_V
    return level


def gate_biases(target, sizes, process, corner, vddd_v, drive_process, folder):
    """Equations 15 and 16 at the minimum output voltage, with overdrives from the stack's operating point.

    The overdrives and each threshold at its own source voltage depend on the biases, so the two
    are solved in turn until the gates move by less than a millivolt. VSWH is then held a
    follower's headroom below VDDD, and VSWL lies an off margin below the switch threshold and
    no higher than the driver's nmos can pull with its gate at VDDD.
    """
    supply = target["supply"]
    output_min = supply["vdda_min_v"] - supply["output_swing_v"]
    unit_length = sizes["unit"]["l_um"]
    vcas, vswh = output_min / 3 + 1.0, 2 * output_min / 3 + 1.0
    for _ in range(30):
        stack = Stack.from_sizes(sizes, corner, output_min, vcas=round(vcas, 4), vswh=round(vswh, 4), vswl=0.0)
        point = stack.operating_point(folder)
        overdrive_source = point["source_vgs"] - process.vt(unit_length)
        overdrive_cascode = point["cascode_vgs"] - process.vt_body(point["cascode_vsb"])
        overdrive_switch = point["switch_vgs"] - process.vt_body(point["switch_vsb"])
        excess = eq.saturation_excess(output_min, overdrive_source, overdrive_cascode, overdrive_switch)
        source_drain = overdrive_source + excess
        tail = source_drain + overdrive_cascode + excess
        new_vcas = eq.cascode_gate(process.vt_body(source_drain), output_min, overdrive_source, overdrive_cascode, overdrive_switch)
        new_vswh = eq.switch_gate(process.vt_body(tail), output_min, overdrive_source, overdrive_cascode, overdrive_switch)
        settled = abs(new_vcas - vcas) < 1e-3 and abs(new_vswh - vswh) < 1e-3
        vcas, vswh = new_vcas, new_vswh
        if settled:
            break
    else:
        raise SizingError(f"equations 15 and 16 did not settle against the stack's operating point at {corner}")
    if excess <= 0:
        raise SizingError(f"the minimum output voltage {output_min:g} V leaves no saturation margin at {corner}")

    # Tail under the chosen VSWH, which may lie below equation 16's
    chosen_vswh = min(vswh, vddd_v - FOLLOWER_HEADROOM_V)
    eq16_tail, tail = tail, tail
    for _ in range(50):
        tail = chosen_vswh - process.vt_body(tail) - overdrive_switch

    vswl = min(tail + process.vt_body(tail) - OFF_MARGIN_V, driver_low_limit(vddd_v, drive_process))
    return {
        "output_min_v": round(output_min, 4),
        "vddd_v": vddd_v,
        "overdrive_source_v": round(overdrive_source, 4),
        "overdrive_cascode_v": round(overdrive_cascode, 4),
        "overdrive_switch_v": round(overdrive_switch, 4),
        "saturation_excess_v": round(excess, 4),
        "source_drain_v": round(source_drain, 4),
        "eq16_tail_v": round(eq16_tail, 4),
        "tail_v": round(tail, 4),
        "vcas_v": round(vcas, 3),
        "eq16_vswh_v": round(vswh, 3),
        "vswh_v": round(chosen_vswh, 3),
        "vswl_v": round(vswl, 3),
    }


def impedance(sizes, folder):
    """Equation 14 in both forms, from the devices' gm and r_ds at the bias point, in MOhm per LSB."""
    bias = sizes["bias"]
    point = Stack.from_sizes(sizes, "tt", bias["output_min_v"]).operating_point(folder)
    rds = {role: 1 / point[f"{role}_gds"] for role in ("source", "cascode", "switch")}
    published = eq.output_impedance(point["switch_gm"], point["cascode_gm"], rds["switch"], rds["cascode"], rds["source"])
    body = eq.output_impedance_body(point["switch_gm"], point["switch_gmb"], point["cascode_gm"], point["cascode_gmb"],
                                    rds["switch"], rds["cascode"], rds["source"])
    return {"eq14_mohm": round(published / 1e6, 1), "eq14_body_mohm": round(body / 1e6, 1)}


# SEGMENTATION

def split(target, unit_sigma):
    """The cost study of the splits and the one it picks, beside the target's own."""
    converter, cost = target["converter"], target["cost"]
    bits = converter["resolution_bits"]
    quantile = eq.normal_quantile(target["linearity"]["yield"])
    rows = segmentation.study(bits, unit_sigma, quantile, cost["slice_area_um2"], cost["unit_area_um2"], cost["decoder_3to7_area_um2"])
    try:
        chosen = segmentation.choose(rows, bits, target["linearity"]["inl_lsb"])
    except ValueError as error:
        raise SizingError(str(error)) from None
    mine = rows[converter["unary_bits"]]
    return {
        "target_unary_bits": converter["unary_bits"],
        "chosen_unary_bits": chosen["unary_bits"],
        "reason": (f"the least area among splits with at least {segmentation.LEAST_SEGMENTATION:.0%} unary bits, "
                   f"the paper's optimum for glitch energy, and a DNL of at most {target['linearity']['inl_lsb']} LSB at the yield"),
        "cells": mine["cells"],
        "lines_row_column": mine["lines_row_column"],
        "lines_3d": mine["lines_3d"],
        "analog_area_um2": round(mine["analog_area"], 1),
        "decoder_area_row_column_um2": round(mine["decoder_area_row_column"], 1),
        "decoder_area_3d_um2": round(mine["decoder_area_3d"], 1),
        "dnl_lsb": round(mine["dnl_lsb"], 4),
        "study": {f"unary_{row['unary_bits']}": {key: round(value, 4) if isinstance(value, float) else value
                                                 for key, value in row.items() if key != "unary_bits"} for row in rows},
    }


# COMMAND

def size(target_path, process_path, folder="build/size"):
    started = time.perf_counter()
    target = load_target(target_path)
    data = load(process_path)
    if data["kit"] != target["devices"]["kit"]:
        raise SizingError(f"{process_path} is for kit {data['kit']}, the target names {target['devices']['kit']}")

    converter, linearity, supply = target["converter"], target["linearity"], target["supply"]
    device = target["devices"]["source"]
    bits = converter["resolution_bits"]
    current_a = converter["full_scale_ma"] * 1e-3 / (2 ** bits - 1)
    corner = linearity["sizing_corner"]
    tt, sizing = Process(data, device, "tt"), Process(data, device, corner)
    if data["corner"][corner]["temp_c"] != linearity["sizing_temp_c"]:
        raise SizingError(f"process data has {corner} at {data['corner'][corner]['temp_c']} C, the target sizes at {linearity['sizing_temp_c']} C")

    # Spread target
    published = eq.unit_spread_bound(bits, linearity["yield"], linearity["inl_lsb"])
    endpoint = eq.unit_spread_bound_endpoint(bits, linearity["yield"], linearity["inl_lsb"])
    sigma_target = min(published, endpoint, linearity["unit_sigma_design"])

    # Overdrive from a third of the minimum output voltage, less the saturation margin
    overdrive = (supply["vdda_min_v"] - supply["output_swing_v"]) / 3 - supply["saturation_margin_v"]
    if overdrive <= 0.05:
        raise SizingError("the output swing and saturation margin leave no overdrive for the source")

    w_um, l_um, area, aspect = size_unit(target, tt, sizing, current_a, overdrive, sigma_target)
    predicted = {name: unit_spread(Process(data, device, name), w_um, l_um, current_a) for name in ("tt", "ss", "ff")}

    sizes = {
        "target": {"file": str(target_path), "process": str(process_path), "kit": data["kit"]},
        "unit": {"device": device, "w_um": w_um, "l_um": l_um, "i_ua": round(current_a * 1e6, 4), "overdrive_tt_v": round(overdrive, 4),
                 "aspect_eq12": round(aspect, 5), "area_eq10_um2": round(area, 4)},
        "cascode": {"device": device, "w_um": w_um, "l_um": CASCODE_LENGTH_UM},
        "switch": {"device": device, "w_um": w_um, "l_um": SWITCH_LENGTH_UM},
        "latch": dict(LATCH),
        "driver": dict(DRIVER),
        "latch_2u": dict(LATCH),
        "driver_2u": dict(DRIVER),
        "latch_4u": dict(LATCH),
        "driver_4u": dict(DRIVER),
        "bias": {},
        "spread": {"design_target": sigma_target, "published_bound_eq11": round(published, 6), "endpoint_bound_eq11": round(endpoint, 6),
                   "bridge_quantile": round(eq.bridge_quantile(linearity["yield"]), 4), "normal_quantile": round(eq.normal_quantile(linearity["yield"]), 4),
                   "sizing_corner": corner},
        "predicted": {name: {key: round(value, 6) for key, value in figures.items()} for name, figures in predicted.items()},
    }
    sizes["segmentation"] = split(target, sigma_target)
    sizes["floorplan"] = floorplan.floorplan(converter)
    # One set for the benches, held within the follower's and driver's reach at the lowest VDDD,
    # and one for each corner at its own VDDD, which the bias block is to track
    slow = Process(data, device, "ss")
    sizes["bias"] = gate_biases(target, sizes, tt, "tt", supply["vddd_min_v"], slow, folder)
    sizes["bias_corner"] = {name: gate_biases(target, sizes, Process(data, device, name), name, setting["vdd_v"], Process(data, device, name), folder)
                            for name, setting in data["corner"].items()}
    drive_tables, sizes["drive"] = drive.size_drive(sizes, target["devices"]["logic_n"], target["devices"]["logic_p"], folder)
    sizes.update(drive_tables)
    cells = {2 ** converter["binary_bits"]: 2 ** converter["unary_bits"] - 1} | {2 ** k: 1 for k in range(converter["binary_bits"])}
    sizes["rails"] = rails.size_rails(sizes, cells, folder)
    sizes["impedance"] = impedance(sizes, folder) | {"z_lsb_design_mohm": target["output"]["z_lsb_design_mohm"]}
    for name in ("latch", "driver", "latch_2u", "driver_2u", "latch_4u", "driver_4u"):
        check_ranges(target["devices"]["logic_n"], sizes[name]["wn_um"], sizes[name]["ln_um"])
        check_ranges(target["devices"]["logic_p"], sizes[name]["wp_um"], sizes[name]["lp_um"])
    return sizes, time.perf_counter() - started


HEADER = """# Generated by `similar-cells size dac8` from {target}, {process} and ngspice runs of the unit's stack and the slices. Do not edit.

"""


def write(sizes, path):
    text = HEADER.format(target=sizes["target"]["file"], process=sizes["target"]["process"]) + dump(sizes)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
