import math
import time
from pathlib import Path

from . import equations as eq
from . import spice
from .check import largest
from .kit import DEVICES, WIDTH_RANGE_UM, SizingError, check_ranges, kit_root, model_folder, snap
from .process import load
from .sizing import Process, unit_spread
from .toml_text import dump, read

DAC_CODES = (1, 255)             # the codes of the 8-bit DAC that drives the column
HEADROOM_CORNER = "ss"           # the slow corner at the lowest supply sets the row's overdrive
FINGER_UM = WIDTH_RANGE_UM["sg13_hv_pmos"][1]

# Design choices of the schematic study, held here as sizing.py holds LATCH and DRIVER
SWITCH = {"w_um": 4.0, "l_um": 0.45}                                 # x, w and dump switches
ROW_INVERTER = {"wn_um": 1.0, "ln_um": 0.45, "wp_um": 2.0, "lp_um": 0.4}
LATCH = {"wn_um": 1.0, "ln_um": 0.45, "wp_um": 0.5, "lp_um": 1.0}   # long pmos, so a write wins over the latch
ACCESS = {"w_um": 1.0, "l_um": 0.45}
DRIVER = {"wn_um": 4.0, "ln_um": 0.45, "wp_um": 8.0, "lp_um": 0.4}
FOOT = {"series": 4, "parallel": 4}                                  # R19
CASCODE = {"w_um": 100.0, "l_um": 0.5, "fingers": 10}
REPLICA = {"w_um": 7.3, "l_um": 0.5}
AMPLIFIER = {"follower_w_um": 4.0, "follower_l_um": 1.0, "pair_w_um": 4.0, "pair_l_um": 1.0,
             "load_w_um": 4.0, "load_l_um": 2.0}
BIAS = {"w_um": 8.0, "l_um": 2.0, "resistor": "rhigh", "resistor_w_um": 1.0,
        "bias_resistor_l_um": 173.0, "reference_resistor_l_um": 23.3}
MILLER = {"w_um": 36.0, "l_um": 36.0}

TARGET_KEYS = {
    "column": ["rows", "mirror_ratio", "code_low", "code_high", "dac_sizes", "dac_full_scale_tolerance"],
    "linearity": ["inl_lsb", "yield", "row_sigma_max", "row_sigma_design", "sizing_corner", "sizing_temp_c"],
    "supply": ["vdda_min_v", "vdda_max_v", "cl_below_vdda_v"],
    "row_source": ["margin_v", "aspect_steps", "lengths_um"],
    "mirror": ["l_um", "reference_drop_v"],
    "devices": ["kit", "row", "mirror", "logic_n", "logic_p"],
}
TEXT_KEYS = {("column", "dac_sizes"), ("linearity", "sizing_corner")}
LIST_KEYS = {("row_source", "aspect_steps"), ("row_source", "lengths_um")}
WHOLE_KEYS = {("column", "rows"), ("column", "mirror_ratio"), ("column", "code_low"), ("column", "code_high")}


# TARGET

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_target(path):
    target = read(path, TARGET_KEYS, "see design/cim16.target.toml")
    for table, keys in TARGET_KEYS.items():
        for key in keys:
            value = target[table][key]
            if table == "devices" or (table, key) in TEXT_KEYS:
                good = isinstance(value, str)
            elif (table, key) in LIST_KEYS:
                good = isinstance(value, list) and bool(value) and all(_number(item) and item > 0 for item in value)
            elif (table, key) in WHOLE_KEYS:
                good = isinstance(value, int) and not isinstance(value, bool)
            else:
                good = _number(value)
            if not good:
                raise SizingError(f"{path}: {table}.{key} = {value!r} has the wrong type")

    column, linearity, supply = target["column"], target["linearity"], target["supply"]
    rows = column["rows"]
    if rows < 2 or rows & (rows - 1):
        raise SizingError(f"{path}: column.rows = {rows}; equation 11 takes a power of two of at least 2")
    low, high = column["code_low"], column["code_high"]
    if not DAC_CODES[0] <= low < high <= DAC_CODES[1]:
        raise SizingError(f"{path}: codes {low} to {high} are not a rising range within the DAC's {DAC_CODES[0]} to {DAC_CODES[1]}")
    if column["mirror_ratio"] < 1:
        raise SizingError(f"{path}: column.mirror_ratio must be at least 1")
    if not 0 <= column["dac_full_scale_tolerance"] < 1:
        raise SizingError(f"{path}: column.dac_full_scale_tolerance lies between 0 and 1")
    if not 0 < linearity["yield"] < 1:
        raise SizingError(f"{path}: linearity.yield lies between 0 and 1")
    for key in ("inl_lsb", "row_sigma_max", "row_sigma_design"):
        if linearity[key] <= 0:
            raise SizingError(f"{path}: linearity.{key} must be positive")
    if linearity["row_sigma_design"] > linearity["row_sigma_max"]:
        raise SizingError(f"{path}: the design target of the row spread lies above its bound")
    if not 0 < supply["vdda_min_v"] <= supply["vdda_max_v"]:
        raise SizingError(f"{path}: the supply range {supply['vdda_min_v']} to {supply['vdda_max_v']} V is not a range")
    if not 0 < supply["cl_below_vdda_v"] < supply["vdda_min_v"]:
        raise SizingError(f"{path}: supply.cl_below_vdda_v lies between 0 and the lowest VDDA")
    if not 0 < target["row_source"]["margin_v"] < supply["vdda_min_v"]:
        raise SizingError(f"{path}: row_source.margin_v lies between 0 and the lowest VDDA")
    if not 0 < target["mirror"]["reference_drop_v"] < supply["vdda_min_v"]:
        raise SizingError(f"{path}: mirror.reference_drop_v lies between 0 and the lowest VDDA")
    for key in ("aspect_steps", "lengths_um"):
        steps = target["row_source"][key]
        if any(b <= a for a, b in zip(steps, steps[1:])):
            raise SizingError(f"{path}: row_source.{key} must rise")

    devices = target["devices"]
    for key, kind in (("row", "nmos"), ("mirror", "pmos"), ("logic_n", "nmos"), ("logic_p", "pmos")):
        if DEVICES.get(devices[key]) != kind:
            raise SizingError(f"{path}: devices.{key} = {devices[key]} is not an {kind} device that the tool knows")
    kit_root(devices["kit"])
    check_ranges(devices["mirror"], FINGER_UM, target["mirror"]["l_um"])
    return target


def dac_unit_current(path):
    """I_u in uA from the DAC's sizes file, which the column must never retype."""
    sizes = read(path, {"unit": ["i_ua"]}, "run similar-cells size dac8")
    value = sizes["unit"]["i_ua"]
    if not _number(value) or value <= 0:
        raise SizingError(f"{path}: unit.i_ua = {value!r} is not a positive current")
    return value


# ROW DECK

ROW_ROLES = {"source": "xsource", "w": "xw", "x": "xx"}
ROW_QUANTITIES = ["vds", "vdss", "vgs", "vth", "gm", "ids"]


def foot_lines(row_device, w_um, l_um, series, parallel, mismatch_off=False):
    """The foot diode on VG: series levels of parallel row-source devices each, the top one first."""
    nodes = ["vg"] + [f"foot{level}" for level in range(1, series)] + ["0"]
    flag = " mm_ok=0" if mismatch_off else ""
    return [f"xfoot{level} {nodes[level]} vg {nodes[level + 1]} 0 {row_device} w={w_um}u l={l_um}u m={parallel}{flag}"
            for level in range(series)]


def row_deck(kit, corner, row, current_a, mismatch=False, seed=None):
    """One row on the foot, fed with an ideal I_col, CL held at VDDA less the target's drop.

    The latch holds a one and X is high, so the deck ties the w and x gates to VDDD and the dump
    switch's gate XB to VSS. With mismatch drawn, the foot takes none, so the spread is the row's.
    """
    setting = spice.CORNERS[corner]
    vdd = setting["vdd"]
    device, switch = row["device"], f"w={row['switch_w_um']}u l={row['switch_l_um']}u"
    lines = [f"* one row on the foot at {corner}" + (f", seed {seed}" if seed is not None else ""),
             spice.header(kit, setting["process"], setting["temp"], mismatch=mismatch, seed=seed).rstrip(),
             f"icol 0 vg {current_a:.6e}",
             *foot_lines(device, row["w_um"], row["l_um"], row["series"], row["parallel"], mismatch_off=mismatch),
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", f"vcl cl 0 {round(vdd - row['cl_below_vdda_v'], 6)}",
             f"xsource d vg 0 0 {device} w={row['w_um']}u l={row['l_um']}u",
             f"xw a vddd d 0 {device} {switch}",
             f"xx cl vddd a 0 {device} {switch}",
             f"xdump vdda 0 a 0 {device} {switch}",
             ".control", "op", "let i_row = -i(vcl)", "let v_g = v(vg)", "let v_d = v(d)", "let v_a = v(a)",
             "print i_row v_g v_d v_a"]
    for role, name in ROW_ROLES.items():
        for quantity in ROW_QUANTITIES:
            lines += [f"let {role}_{quantity} = @n.{name}.n{device}[{quantity}]", f"print {role}_{quantity}"]
    return "\n".join(lines + [".endc", ".end", ""])


def row_point(kit, corner, row, current_a, folder, name):
    """The row's current against I_col and its devices' operating points."""
    found = spice.run(kit, row_deck(kit, corner, row, current_a), Path(folder), name)
    wanted = ["i_row", "v_g", "v_d", "v_a"] + [f"{role}_{quantity}" for role in ROW_ROLES for quantity in ROW_QUANTITIES]
    missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
    if missing:
        raise SizingError(f"the row run {Path(folder, name)} at {corner} printed no {', '.join(missing)}")
    return {"error": found["i_row"] / current_a - 1,
            "source_margin_v": found["source_vds"] - found["source_vdss"],
            "source_overdrive_v": found["source_vgs"] - found["source_vth"],
            "source_gm_id": found["source_gm"] / found["source_ids"],
            "x_margin_v": found["x_vds"] - found["x_vdss"],
            "w_vds_v": found["w_vds"], "w_vdss_v": found["w_vdss"],
            "drain_v": found["v_d"], "gate_v": found["v_g"]}


# ROW SOURCE W/L

def aspect_search(kit, row, steps, length_um, current_a, margin_v, folder):
    """The smallest W/L on the list whose source keeps the margin at the headroom corner and the highest I_col.

    Runs the list from the smallest up and stops at the first that holds, so the count of runs is
    at most the list's length.
    """
    tried = []
    for aspect in steps:
        width = snap(aspect * length_um)
        check_ranges(row["device"], width, length_um)
        point = row_point(kit, HEADROOM_CORNER, row | {"w_um": width, "l_um": length_um}, current_a, folder, f"aspect{len(tried)}")
        tried.append((aspect, point))
        if point["source_margin_v"] >= margin_v:
            return aspect, tried
    raise SizingError(f"no W/L up to {steps[-1]:g} keeps the row source {margin_v:g} V above V_DSsat "
                      f"at {HEADROOM_CORNER} and {current_a * 1e6:.4g} uA")


# AREA, EQUATION 10

def area_eq10(process, aspect, current_a, sigma_target):
    """Equation 10 in its gm/ID form at the row's density, with the length the gm/ID is read at settled."""
    mismatch = process.mismatch
    l_um = 1.0
    for _ in range(50):
        gm_id = process.gm_id(l_um, current_a * 1e6 / aspect)
        edge = (mismatch["sigma_w_nm"] * 1e-3 / (aspect * l_um)) ** 2 + (mismatch["sigma_l_nm"] * 1e-3 / l_um) ** 2
        if edge >= sigma_target ** 2:
            raise SizingError("the kit's width and length spreads alone exceed the row's target spread")
        area = eq.minimum_area_gm_id(mismatch["a_vt_mv_um"], mismatch["a_beta_pct_um"], gm_id, math.sqrt(sigma_target ** 2 - edge))
        w_um, new_length = eq.width_and_length(area, aspect)
        settled = abs(new_length - l_um) < 1e-4
        l_um = new_length
        if settled:
            return area, w_um, l_um, gm_id
    raise SizingError("equation 10 did not settle against the gm/ID of its own length")


# LENGTH FOR THE SYSTEMATIC ERROR

def worst_error(errors):
    """The error of largest magnitude, whichever its sign."""
    errors = list(errors)
    _, index = largest(abs(value) for value in errors)
    return errors[index]


def choose_length(study):
    """The entry of the length study whose worst error is least in magnitude; the first of equal ones."""
    if not study:
        raise SizingError("the length study has no lengths")
    worst = [abs(entry["worst"]) for entry in study]
    _, index = largest(-value for value in worst)
    return study[index]


def length_study(kit, row, aspect, lengths, currents, folder):
    """One row under the foot at each length, code and corner: I_row / I_col - 1 and the operating points."""
    study = []
    for l_um in lengths:
        width = snap(aspect * l_um)
        check_ranges(row["device"], width, l_um)
        points = {}
        for corner in spice.CORNERS:
            for code, current in currents.items():
                points[(corner, code)] = row_point(kit, corner, row | {"w_um": width, "l_um": l_um}, current, folder,
                                                   f"l{l_um:g}_{corner}_code{code}")
        worst = worst_error(point["error"] for point in points.values())
        study.append({"l_um": l_um, "w_um": width, "points": points, "worst": worst})
    return study


# MIRROR

def mirror_width(process, current_a, l_um, source_drain_v):
    """The least width whose square-law overdrive fits V_SD, rounded up to whole fingers of the widest kind."""
    least = 2 * current_a * l_um / (process.kp(l_um) * source_drain_v ** 2)
    fingers = math.ceil(least / FINGER_UM - 1e-9)    # a whole count that rounding lifted by an ulp stays whole
    return least, fingers


def mirror_deck(kit, corner, sizes, fixture_a):
    """column_mirror of the study with the sized devices, a DAC stand-in sinking from IIN, and the foot under I_col."""
    setting = spice.CORNERS[corner]
    folder = model_folder(kit)
    bias, amplifier, mirror = sizes["bias"], sizes["amplifier"], sizes["mirror"]
    cascode, replica, miller, source = sizes["cascode"], sizes["replica"], sizes["miller"], sizes["row_source"]
    nmos, pmos = source["device"], mirror["device"]
    sink = f"{nmos} w={bias['w_um']}u l={bias['l_um']}u"
    follower = f"{nmos} w={amplifier['follower_w_um']}u l={amplifier['follower_l_um']}u"
    pair = f"{nmos} w={amplifier['pair_w_um']}u l={amplifier['pair_l_um']}u"
    load = f"{pmos} w={amplifier['load_w_um']}u l={amplifier['load_l_um']}u"
    unit = f"{pmos} w={mirror['w_um']}u l={mirror['l_um']}u ng={mirror['fingers']}"
    lines = [f"* column mirror at {corner}, {fixture_a * 1e3:.4g} mA into IIN",
             spice.header(kit, setting["process"], setting["temp"]).rstrip(),
             f".lib {folder}/cornerRES.lib res_typ", f".lib {folder}/cornerCAP.lib cap_typ",
             f"vdda vdda 0 {setting['vdd']}", f"idac iin 0 {fixture_a:.6e}",

             # bias and reference
             f"xrbias vdda nb 0 {bias['resistor']} w={bias['resistor_w_um']}u l={bias['bias_resistor_l_um']}u",
             f"xnb nb nb 0 0 {sink}",
             f"xrref vdda vref 0 {bias['resistor']} w={bias['resistor_w_um']}u l={bias['reference_resistor_l_um']}u",
             f"xreplica vc vc vref vdda {pmos} w={replica['w_um']}u l={replica['l_um']}u",
             f"xsinkref vc nb 0 0 {sink}",

             # followers and amplifier
             f"xfin vdda iin fin 0 {follower}", f"xsinkin fin nb 0 0 {sink}",
             f"xfref vdda vref fref 0 {follower}", f"xsinkref2 fref nb 0 0 {sink}",
             f"xtail tail nb 0 0 {sink}", f"xpin ld fin tail 0 {pair}", f"xpref pg fref tail 0 {pair}",
             f"xld ld ld vdda vdda {load}", f"xlo pg ld vdda vdda {load}",
             f"xcc pg iin cap_cmim w={miller['w_um']}u l={miller['l_um']}u",

             # mirror and cascode into the foot
             f"xinput iin pg vdda vdda {unit} m={mirror['input_units']}",
             f"xoutput od pg vdda vdda {unit} m={mirror['output_units']}",
             f"xcascode icol vc od vdda {pmos} w={cascode['w_um']}u l={cascode['l_um']}u ng={cascode['fingers']}",
             "vcol icol vg 0",
             *foot_lines(source["device"], source["w_um"], source["l_um"], sizes["foot"]["series"], sizes["foot"]["parallel"]),
             ".control", "op", "let i_col = i(vcol)", "let v_iin = v(iin)", "let v_ref = v(vref)"]
    for role in ("input", "output"):
        lines += [f"let {role}_vds = abs(@n.x{role}.n{pmos}[vds])", f"let {role}_vdss = abs(@n.x{role}.n{pmos}[vdss])"]
    lines += ["print i_col v_iin v_ref input_vds input_vdss output_vds output_vdss", ".endc", ".end", ""]
    return "\n".join(lines)


def mirror_point(kit, corner, sizes, fixture_a, folder):
    found = spice.run(kit, mirror_deck(kit, corner, sizes, fixture_a), Path(folder), f"mirror_{corner}")
    wanted = ["i_col", "v_iin", "v_ref", "input_vds", "input_vdss", "output_vds", "output_vdss"]
    missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
    if missing:
        raise SizingError(f"the mirror run at {corner} printed no {', '.join(missing)}")
    ratio = sizes["mirror"]["input_units"] / sizes["mirror"]["output_units"]
    return {"input_margin_v": found["input_vds"] - found["input_vdss"], "output_margin_v": found["output_vds"] - found["output_vdss"],
            "iin_v": found["v_iin"], "vref_v": found["v_ref"], "i_col_error": found["i_col"] * ratio / fixture_a - 1}


# DESIGN CHOICES

def check_design_choices(devices):
    """The study's fixed sizes against the kit's ranges, each finger of a multi-finger device on its own."""
    nmos, pmos = devices["logic_n"], devices["logic_p"]
    check_ranges(devices["row"], SWITCH["w_um"], SWITCH["l_um"])
    for table in (ROW_INVERTER, LATCH, DRIVER):
        check_ranges(nmos, table["wn_um"], table["ln_um"])
        check_ranges(pmos, table["wp_um"], table["lp_um"])
    check_ranges(nmos, ACCESS["w_um"], ACCESS["l_um"])
    check_ranges(devices["mirror"], CASCODE["w_um"] / CASCODE["fingers"], CASCODE["l_um"])
    check_ranges(devices["mirror"], REPLICA["w_um"], REPLICA["l_um"])
    for part, device in (("follower", nmos), ("pair", nmos), ("load", pmos)):
        check_ranges(device, AMPLIFIER[f"{part}_w_um"], AMPLIFIER[f"{part}_l_um"])
    check_ranges(nmos, BIAS["w_um"], BIAS["l_um"])


# COMMAND

def size(target_path, process_path, folder="build/size/cim16"):
    started = time.perf_counter()
    target = load_target(target_path)
    data = load(process_path)
    column, linearity, supply, devices = target["column"], target["linearity"], target["supply"], target["devices"]
    kit = devices["kit"]
    if data["kit"] != kit:
        raise SizingError(f"{process_path} is for kit {data['kit']}, the target names {kit}")
    corner, corners = linearity["sizing_corner"], data.get("corner", {})
    if corner not in corners or corners[corner].get("temp_c") != linearity["sizing_temp_c"]:
        raise SizingError(f"process data has no {corner} at {linearity['sizing_temp_c']} C, where the target sizes the row")
    if HEADROOM_CORNER not in corners:
        raise SizingError(f"process data has no {HEADROOM_CORNER}, where the row's overdrive is set")
    lowest, highest = corners[HEADROOM_CORNER]["vdd_v"], max(setting["vdd_v"] for setting in corners.values())
    if (lowest, highest) != (supply["vdda_min_v"], supply["vdda_max_v"]):
        raise SizingError(f"the target's supply range {supply['vdda_min_v']} to {supply['vdda_max_v']} V is not the "
                          f"corners' {lowest} to {highest} V")

    # Currents
    i_u = dac_unit_current(column["dac_sizes"])
    ratio = column["mirror_ratio"]
    i_low = column["code_low"] * i_u * 1e-6 / ratio
    i_nominal_high = column["code_high"] * i_u * 1e-6 / ratio
    i_high = i_nominal_high * (1 + column["dac_full_scale_tolerance"])

    # Spread targets
    bits = column["rows"].bit_length() - 1
    published = eq.unit_spread_bound(bits, linearity["yield"], linearity["inl_lsb"])
    endpoint = eq.unit_spread_bound_endpoint(bits, linearity["yield"], linearity["inl_lsb"])

    # W/L from the top of the range. At a fixed W/L the margin shrinks as L grows, so the search
    # runs at the longest length on the list and the margin holds at every shorter one.
    row_device = devices["row"]
    check_design_choices(devices)
    row = {"device": row_device, "switch_w_um": SWITCH["w_um"], "switch_l_um": SWITCH["l_um"],
           "cl_below_vdda_v": supply["cl_below_vdda_v"], **FOOT}
    steps, lengths = target["row_source"]["aspect_steps"], target["row_source"]["lengths_um"]
    search_length = lengths[-1]
    margin = target["row_source"]["margin_v"]
    aspect, tried = aspect_search(kit, row, steps, search_length, i_high, margin, Path(folder, "aspect"))

    # Area at the lowest code and the sizing corner
    sizing = Process(data, row_device, corner)
    area, w_area, l_area, gm_id_area = area_eq10(sizing, aspect, i_low, linearity["row_sigma_design"])
    l_area_grid = snap(l_area, up=True)
    check_ranges(row_device, snap(aspect * l_area_grid), l_area_grid)

    # Length for the systematic error
    candidates = [l_area_grid] + [length for length in lengths if length > l_area_grid]
    currents = {column["code_low"]: i_low, column["code_high"]: i_nominal_high}
    study = length_study(kit, row, aspect, candidates, currents, Path(folder, "length"))
    chosen = choose_length(study)
    w_um, l_um = chosen["w_um"], chosen["l_um"]

    # The chosen row at the top of the range
    top = row_point(kit, HEADROOM_CORNER, row | {"w_um": w_um, "l_um": l_um}, i_high, Path(folder, "aspect"), "chosen")
    if top["source_margin_v"] < margin:
        raise SizingError(f"at L = {l_um:g} um the row source keeps {top['source_margin_v']:.3f} V above V_DSsat at "
                          f"{HEADROOM_CORNER}, less than the margin {margin:g} V")
    predicted = {name: unit_spread(Process(data, row_device, name), w_um, l_um, i_low) for name in spice.CORNERS}

    # Mirror unit
    mirror_device, mirror_length = devices["mirror"], target["mirror"]["l_um"]
    least, fingers = mirror_width(Process(data, mirror_device, HEADROOM_CORNER), i_high, mirror_length, target["mirror"]["reference_drop_v"])

    sizes = {
        "target": {"file": str(target_path), "process": str(process_path), "dac_sizes": column["dac_sizes"], "kit": kit},
        "column": {"rows": column["rows"], "mirror_ratio": ratio, "code_low": column["code_low"], "code_high": column["code_high"],
                   "i_u_ua": i_u, "i_col_low_ua": round(i_low * 1e6, 4), "i_col_nominal_high_ua": round(i_nominal_high * 1e6, 4),
                   "i_col_high_ua": round(i_high * 1e6, 4), "cl_below_vdda_v": supply["cl_below_vdda_v"]},
        "row_source": {"device": row_device, "w_um": w_um, "l_um": l_um, "aspect": aspect,
                       "overdrive_top_v": round(top["source_overdrive_v"], 4), "drain_top_v": round(top["drain_v"], 4),
                       "margin_top_v": round(top["source_margin_v"], 4), "area_eq10_um2": round(area, 4),
                       "w_eq10_um": round(w_area, 4), "l_eq10_um": round(l_area, 4), "gm_id_eq10_per_v": round(gm_id_area, 4)},
        "aspect_search": {"corner": HEADROOM_CORNER, "i_col_ua": round(i_high * 1e6, 4), "l_um": search_length,
                          "saturation_margin_v": margin, "runs": len(tried), "aspect": [value for value, _ in tried],
                          "margin_v": [round(point["source_margin_v"], 4) for _, point in tried],
                          "overdrive_v": [round(point["source_overdrive_v"], 4) for _, point in tried],
                          "drain_v": [round(point["drain_v"], 4) for _, point in tried]},
        "length_study": {"l_um": [entry["l_um"] for entry in study], "w_um": [entry["w_um"] for entry in study]},
        "switch": {"device": row_device, **SWITCH},
        "row_inverter": dict(ROW_INVERTER),
        "latch": dict(LATCH),
        "access": dict(ACCESS),
        "driver": dict(DRIVER),
        "foot": dict(FOOT),
        "mirror": {"device": mirror_device, "w_um": fingers * FINGER_UM, "l_um": mirror_length, "fingers": fingers,
                   "input_units": ratio, "output_units": 1, "w_least_um": round(least, 2),
                   "reference_drop_v": target["mirror"]["reference_drop_v"]},
        "cascode": dict(CASCODE),
        "replica": dict(REPLICA),
        "amplifier": dict(AMPLIFIER),
        "bias": dict(BIAS),
        "miller": dict(MILLER),
        "spread": {"bound": linearity["row_sigma_max"], "design_target": linearity["row_sigma_design"], "sizing_corner": corner,
                   "normal_quantile": round(eq.normal_quantile(linearity["yield"]), 4),
                   "bridge_quantile": round(eq.bridge_quantile(linearity["yield"]), 4)},
        "predicted": {"levels": column["rows"], "eq11_published": round(published, 6), "eq11_endpoint": round(endpoint, 6),
                      **{name: {key: round(value, 6) for key, value in figures.items()} for name, figures in predicted.items()}},
    }

    # The table of the length study, one list per corner and code
    for name in spice.CORNERS:
        for code in currents:
            sizes["length_study"][f"code{code}_{name}_pct"] = [round(100 * entry["points"][(name, code)]["error"], 2) for entry in study]
    sizes["length_study"]["worst_pct"] = [round(100 * entry["worst"], 2) for entry in study]
    sizes["length_study"]["chosen_l_um"] = l_um

    # Operating points of the chosen row
    sizes["operating"] = {}
    for name in spice.CORNERS:
        figures = {}
        for code in currents:
            point = chosen["points"][(name, code)]
            figures |= {f"source_margin_{code}_v": round(point["source_margin_v"], 4), f"x_margin_{code}_v": round(point["x_margin_v"], 4),
                        f"w_vds_{code}_v": round(point["w_vds_v"], 4)}
        sizes["operating"][name] = figures

    # One run of the mirror at the top of the range
    fixture = column["code_high"] * (1 + column["dac_full_scale_tolerance"]) * i_u * 1e-6
    point = mirror_point(kit, HEADROOM_CORNER, sizes, fixture, Path(folder, "mirror"))
    least_margin = min(point["input_margin_v"], point["output_margin_v"])
    if least_margin <= 0:
        raise SizingError(f"the mirror unit of {fingers * FINGER_UM:g} um leaves a unit out of saturation at "
                          f"{HEADROOM_CORNER} ({least_margin:.3f} V)")
    sizes["mirror"] |= {"code_checked": round(column["code_high"] * (1 + column["dac_full_scale_tolerance"]), 2),
                        "input_margin_v": round(point["input_margin_v"], 4), "output_margin_v": round(point["output_margin_v"], 4),
                        "iin_v": round(point["iin_v"], 4), "vref_v": round(point["vref_v"], 4)}
    return sizes, time.perf_counter() - started


HEADER = """# Generated by `similar-cells size cim16` from {target}, {process}, the DAC's I_u in {dac} and ngspice runs of the row and the mirror. Do not edit.

"""


def write(sizes, path):
    target = sizes["target"]
    text = HEADER.format(target=target["file"], process=target["process"], dac=target["dac_sizes"]) + dump(sizes)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
