import math
import time
import tomllib
from pathlib import Path

from . import equations as eq
from .kit import DEVICES, SizingError, check_ranges, kit_root, snap
from .toml_text import dump

CASCODE_LENGTH_UM = 0.45     # kit minimum for sg13_hv_nmos
SWITCH_LENGTH_UM = 0.45
OFF_MARGIN_V = 0.4           # off switch gate below its threshold at the tail node
DRIVE_OVERDRIVE_V = 0.3      # least overdrive of the driver's nmos, gate at VDDD and source at VSWL

# Latch and driver devices. The driver's pmos is wide and its nmos narrow, so its outputs
# rise faster than they fall and the switch gates cross high.
LATCH = {"wn_um": 0.6, "ln_um": 0.45, "wp_um": 1.0, "lp_um": 0.4}
DRIVER = {"wn_um": 1.0, "ln_um": 0.45, "wp_um": 2.0, "lp_um": 0.4}

TARGET_KEYS = {
    "converter": ["resolution_bits", "unary_bits", "binary_bits", "full_scale_ma", "unary_weight"],
    "linearity": ["inl_lsb", "yield", "unit_sigma_max", "unit_sigma_design", "sizing_corner", "sizing_temp_c"],
    "supply": ["vdda_min_v", "vdda_nom_v", "vdda_max_v", "vddd_min_v", "output_swing_v", "saturation_margin_v"],
    "output": ["load_ohm", "z_lsb_design_mohm"],
    "devices": ["kit", "source", "logic_n", "logic_p"],
}


# TARGET

def load_target(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    try:
        target = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    for table, keys in TARGET_KEYS.items():
        for key in keys:
            if key not in target.get(table, {}):
                raise SizingError(f"{path} has no {table}.{key}")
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


# FIRST GATE VOLTAGES

def driver_low_limit(vddd_v, slow):
    """Highest VSWL that the driver's nmos still pulls down to, with its body at VSS, at the slow corner."""
    level = vddd_v
    for _ in range(100):
        level = vddd_v - slow.vt_body(min(max(level, 0.0), slow.body["vsb_v"][-1])) - DRIVE_OVERDRIVE_V
    return level


def first_biases(target, tt, slow, current_a, w_um):
    """Gate voltages from an even split of the minimum output voltage over source, cascode and switch.

    V_T of the cascode and switch is taken at their own source voltage. VSWL lies an off margin
    below the switch threshold, and no higher than the driver can pull at the lowest VDDD.
    Equations 15 and 16 replace this.
    """
    supply = target["supply"]
    output_min = supply["vdda_min_v"] - supply["output_swing_v"]
    source_drain = output_min / 3
    tail = 2 * output_min / 3
    cascode_overdrive = math.sqrt(2 * current_a / (tt.kp(CASCODE_LENGTH_UM) * w_um / CASCODE_LENGTH_UM))
    switch_overdrive = math.sqrt(2 * current_a / (tt.kp(SWITCH_LENGTH_UM) * w_um / SWITCH_LENGTH_UM))
    return {
        "output_min_v": round(output_min, 4),
        "source_drain_v": round(source_drain, 4),
        "tail_v": round(tail, 4),
        "vcas_v": round(source_drain + tt.vt_body(source_drain) + cascode_overdrive, 3),
        "vswh_v": round(tail + tt.vt_body(tail) + switch_overdrive, 3),
        "vswl_v": round(min(tail + tt.vt_body(tail) - OFF_MARGIN_V, driver_low_limit(supply["vddd_min_v"], slow)), 3),
    }


# COMMAND

def size(target_path, process_path):
    started = time.perf_counter()
    target = load_target(target_path)
    from .process import load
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
    biases = first_biases(target, tt, Process(data, device, "ss"), current_a, w_um)

    sizes = {
        "target": {"file": str(target_path), "process": str(process_path), "kit": data["kit"]},
        "unit": {"device": device, "w_um": w_um, "l_um": l_um, "i_ua": round(current_a * 1e6, 4), "overdrive_tt_v": round(overdrive, 4),
                 "aspect_eq12": round(aspect, 5), "area_eq10_um2": round(area, 4)},
        "cascode": {"device": device, "w_um": w_um, "l_um": CASCODE_LENGTH_UM},
        "switch": {"device": device, "w_um": w_um, "l_um": SWITCH_LENGTH_UM},
        "latch": dict(LATCH),
        "driver": dict(DRIVER),
        "bias": biases,
        "spread": {"design_target": sigma_target, "published_bound_eq11": round(published, 6), "endpoint_bound_eq11": round(endpoint, 6),
                   "bridge_quantile": round(eq.bridge_quantile(linearity["yield"]), 4), "normal_quantile": round(eq.normal_quantile(linearity["yield"]), 4),
                   "sizing_corner": corner},
        "predicted": {name: {key: round(value, 6) for key, value in figures.items()} for name, figures in predicted.items()},
    }
    for name in ("latch", "driver"):
        check_ranges(target["devices"]["logic_n"], sizes[name]["wn_um"], sizes[name]["ln_um"])
        check_ranges(target["devices"]["logic_p"], sizes[name]["wp_um"], sizes[name]["lp_um"])
    return sizes, time.perf_counter() - started


HEADER = """# Generated by `similar-cells size dac8` from {target} and {process}. Do not edit.
# [bias] holds first gate voltages from an even split of the minimum output voltage;
# equations 15 and 16 replace them in the next step of the method.

"""


def write(sizes, path):
    text = HEADER.format(target=sizes["target"]["file"], process=sizes["target"]["process"]) + dump(sizes)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
