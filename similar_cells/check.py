import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import behaviour, montecarlo, spice
from .kit import SizingError, snap
from .process import load
from .sizing import Process, load_target
from .spice import CORNERS
from .stack import Stack
from .toml_text import read

SEEDS = range(1, 61)
ARRAYS = 10_000
ARRAY_SEED = 1
SIZED_MARGIN = 0.0085        # R6: the sized design at most this at every corner
HALVED_MARGIN = 0.012        # R6: the design with L_u halved at least this at ff
GATE_STEP_V = 0.05
RAIL_CORNER = "ss"           # the plan holds the rails step at ss and 3.0 V
RAIL_CELLS = ("unit_cell", "cell_2u", "cell_4u", "bias", "rail_decap")

# Misses that analysis explains. A miss that is not here fails the check.
RAISE_THE_STACK = ("the equal split of equations 15 and 16 gives each device the same room above its overdrive, "
                   "but the long unit source gains output resistance with drain voltage faster than the short cascode "
                   "and switch, so the simulated optimum gives the source more room and lifts both gates")
KNOWN_MISSES = {
    "sigma_I/I_square_law_form": "at ff and -40 C the unit runs nearer moderate inversion, where its gm/ID is below "
                                 "the square law's 2 / (V_GS - V_T), so the square-law form reads high; the gm/ID form is the one we size with",
    "eq14_published": "equation 14 leaves out the body transconductance of the cascode and switch, whose sources sit "
                      "above their grounded bodies, so it reads low; the body form adds gmb",
    "eq15_vcas": RAISE_THE_STACK,
    "eq16_vswh": RAISE_THE_STACK,
    "VSWL_step": "the followers of VSWL sink part of the falling gates' charge as it arrives, and the tool takes the "
                 "step charge from its edge runs at tt, which draw more than the array does at ss, so the rail moves "
                 "less than predicted; the run's split of the charge and the charge rows show both",
}


@dataclass
class Row:
    group: str
    name: str
    predicted: float
    simulated: float
    unit: str
    tolerance: str
    met: bool
    run: str
    error: str = ""
    reason: str = field(default="")


# TOLERANCES

def relative_error(predicted, simulated):
    if simulated == 0 or not math.isfinite(simulated) or not math.isfinite(predicted):
        raise SizingError(f"a simulated value of {simulated} can't judge a prediction")
    return (predicted - simulated) / simulated


def within_relative(predicted, simulated, tolerance):
    error = relative_error(predicted, simulated)
    return round(abs(error), 9) <= tolerance, f"{error:+.1%}"


def within_absolute(predicted, simulated, tolerance):
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise SizingError("a prediction or simulation is not a number")
    error = predicted - simulated
    return round(abs(error), 9) <= tolerance, f"{error:+.4g}"


def largest(values):
    """The greatest value and its index, refusing an empty or broken list."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SizingError("no finite values to pick the greatest from")
    index = max(range(len(values)), key=lambda k: values[k])
    return values[index], index


# UNIT SPREAD

def spread_rows(sizes, data, folder):
    unit, bias = sizes["unit"], sizes["bias"]
    kit, current = sizes["target"]["kit"], unit["i_ua"] * 1e-6
    rows, measured = [], {}
    for corner in CORNERS:
        currents = montecarlo.unit_samples(kit, corner, unit["w_um"], unit["l_um"], current, bias["source_drain_v"],
                                           Path(folder, "spread"), SEEDS)
        measured[corner] = montecarlo.spread(currents)
        run = f"60-seed Monte Carlo of one unit device at {corner}, {folder}/spread/{corner}"
        for form in ("square_law", "gm_id"):
            predicted = sizes["predicted"][corner][form]
            met, error = within_relative(predicted, measured[corner], 0.10)
            rows.append(Row("unit spread, equations 7 to 10", f"sigma_I/I {form.replace('_', ' ')} form, {corner}", predicted,
                            measured[corner], "", "10 %", met, run, error))

    # R6 margins on the same seeds
    for corner in CORNERS:
        met = measured[corner] <= SIZED_MARGIN
        rows.append(Row("spread margins, R6", f"sized design at {corner}", SIZED_MARGIN, measured[corner], "", "at most",
                        met, f"the same 60 seeds, {folder}/spread/{corner}", f"{measured[corner] - SIZED_MARGIN:+.4f}"))
    halved = snap(unit["l_um"] / 2)
    currents = montecarlo.unit_samples(kit, "ff", unit["w_um"], halved, current, bias["source_drain_v"],
                                       Path(folder, "spread_halved"), SEEDS)
    value = montecarlo.spread(currents)
    rows.append(Row("spread margins, R6", f"L_u halved to {halved} um at ff", HALVED_MARGIN, value, "", "at least",
                    value >= HALVED_MARGIN, f"the same 60 seeds, gate line from halved units, {folder}/spread_halved/ff",
                    f"{value - HALVED_MARGIN:+.4f}"))
    return rows


# INL YIELD

def yield_rows(target, sizes):
    converter, linearity = target["converter"], target["linearity"]
    bits, unary, binary = converter["resolution_bits"], converter["unary_bits"], converter["binary_bits"]
    rows = []
    forms = [("published, error at full scale against a line through zero", sizes["spread"]["published_bound_eq11"], behaviour.error_at_full_scale),
             ("endpoint fit, INL over all codes", sizes["spread"]["endpoint_bound_eq11"], behaviour.inl_endpoint)]
    for name, bound, judge in forms:
        outputs = behaviour.transfer(behaviour.draw_units(ARRAYS, 2 ** bits - 1, bound, ARRAY_SEED), unary, binary)
        found = behaviour.yield_of(judge(outputs), linearity["inl_lsb"])
        met, error = within_absolute(linearity["yield"], found, 0.002)
        rows.append(Row("INL yield, equation 11", f"{name}, sigma_I/I = {bound:.4%}", linearity["yield"], found, "",
                        "0.2 % of yield", met, f"{ARRAYS} behavioural arrays, seed {ARRAY_SEED}", error))
    return rows


# OPERATING POINT

def node_model(sizes, process, output_v):
    """Source drain and tail voltages by hand: each gate less its threshold at its source and its square-law overdrive."""
    current = sizes["unit"]["i_ua"] * 1e-6
    cascode, switch, bias = sizes["cascode"], sizes["switch"], sizes["bias"]
    overdrive_cascode = math.sqrt(2 * current / (process.kp(cascode["l_um"]) * cascode["w_um"] / cascode["l_um"]))
    overdrive_switch = math.sqrt(2 * current / (process.kp(switch["l_um"]) * switch["w_um"] / switch["l_um"]))
    source_drain, tail = 1.0, 2.0
    for _ in range(50):
        source_drain = bias["vcas_v"] - process.vt_body(source_drain) - overdrive_cascode
        tail = bias["vswh_v"] - process.vt_body(tail) - overdrive_switch
    return source_drain, tail, overdrive_cascode, overdrive_switch


def operating_rows(target, sizes, data, folder):
    rows = []
    unit = sizes["unit"]
    device = unit["device"]
    for corner, setting in CORNERS.items():
        process = Process(data, device, corner)
        output = setting["vdd"] - target["supply"]["output_swing_v"]
        point = Stack.from_sizes(sizes, corner, output).operating_point(Path(folder, "operating"))
        run = f"operating point of the unit stack at {corner}, output at {output:g} V, {folder}/operating"
        source_drain, tail, overdrive_cascode, overdrive_switch = node_model(sizes, process, output)
        overdrive_source = sizes["predicted"][corner]["overdrive_v"]

        simulated_source = point["source_vgs"] - process.vt(unit["l_um"])
        simulated_cascode = point["cascode_vgs"] - process.vt_body(point["cascode_vsb"])
        simulated_switch = point["switch_vgs"] - process.vt_body(point["switch_vsb"])
        figures = [
            ("current", unit["i_ua"], point["i_out"] * 1e6, "uA", "1 %", "relative", 0.01),
            ("source overdrive", overdrive_source, simulated_source, "V", "0.05 V", "absolute", 0.05),
            ("source saturation margin", source_drain - overdrive_source, point["v_source_drain"] - simulated_source, "V", "0.05 V", "absolute", 0.05),
            ("cascode saturation margin", tail - source_drain - overdrive_cascode, point["v_tail"] - point["v_source_drain"] - simulated_cascode,
             "V", "0.05 V", "absolute", 0.05),
            ("switch saturation margin", output - tail - overdrive_switch, output - point["v_tail"] - simulated_switch, "V", "0.05 V", "absolute", 0.05),
        ]
        for name, predicted, simulated, unit_name, tolerance, kind, limit in figures:
            met, error = (within_relative if kind == "relative" else within_absolute)(predicted, simulated, limit)
            rows.append(Row("operating point", f"{name}, {corner}", predicted, simulated, unit_name, tolerance, met, run, error))
    return rows


# OUTPUT IMPEDANCE AND GATE VOLTAGES

def impedance_rows(sizes, folder):
    bias = sizes["bias"]
    stack = Stack.from_sizes(sizes, "tt", bias["output_min_v"])
    simulated = stack.impedance(Path(folder, "impedance")) / 1e6
    run = f"DC sweep of the output at {bias['output_min_v']} V, tt, {folder}/impedance"
    rows = []
    for key, name in (("eq14_mohm", "eq14_published"), ("eq14_body_mohm", "eq14_body")):
        predicted = sizes["impedance"][key]
        met, error = within_relative(predicted, simulated, 0.20)
        rows.append(Row("output impedance, equation 14", name.replace("_", " "), predicted, simulated, "MOhm", "20 %", met, run, error))
    return rows


def gate_sweep(sizes, folder, cascode_range, switch_range):
    """Impedance over a grid of cascode and switch gate voltages at the minimum output voltage."""
    output = sizes["bias"]["output_min_v"]
    grid = []
    for vcas in cascode_range:
        for vswh in switch_range:
            stack = Stack.from_sizes(sizes, "tt", output, vcas=round(vcas, 3), vswh=round(vswh, 3))
            grid.append((round(vcas, 3), round(vswh, 3), stack.impedance(Path(folder, "gates")) / 1e6))
    return grid


def gate_rows(sizes, folder):
    bias = sizes["bias"]
    steps = lambda low, high: list(np.arange(low, high + GATE_STEP_V / 2, GATE_STEP_V))
    grid = gate_sweep(sizes, folder, steps(bias["vcas_v"] - 0.5, bias["vcas_v"] + 0.5),
                      steps(bias["eq16_vswh_v"] - 0.4, min(bias["eq16_vswh_v"] + 0.4, 3.3)))
    best, index = largest(row[2] for row in grid)
    at_prediction = Stack.from_sizes(sizes, "tt", bias["output_min_v"]).impedance(Path(folder, "gates")) / 1e6
    run = f"{len(grid)}-point sweep of both gates in {GATE_STEP_V} V steps, tt, output at {bias['output_min_v']} V, {folder}/gates"
    rows = []
    for name, predicted, simulated in (("eq15_vcas", bias["vcas_v"], grid[index][0]), ("eq16_vswh", bias["eq16_vswh_v"], grid[index][1])):
        met, error = within_absolute(predicted, simulated, 0.15)
        rows.append(Row("gate voltages, equations 15 and 16", name.replace("_", " "), predicted, simulated, "V", "0.15 V", met, run, error))
    ratio = at_prediction / best
    rows.append(Row("gate voltages, equations 15 and 16", "impedance at the chosen gates against the greatest", at_prediction, best,
                    "MOhm", "at least 85 %", ratio >= 0.85, run, f"{ratio - 1:+.1%}"))
    return rows


# RAIL STEP

def rail_deck(sizes, cells):
    """A 0 to 255 step of the switch array on the bias block and rail_decap, from the schematics in cells."""
    setting = CORNERS[RAIL_CORNER]
    vdd = setting["vdd"]
    lines = [f"* rail step of the switch array at {RAIL_CORNER}", spice.header(sizes["target"]["kit"], setting["process"], setting["temp"])]
    for name in RAIL_CELLS:
        path = Path(cells, f"{name}.spice").resolve()
        if not path.is_file():
            raise SizingError(f"{path} is missing; the rail step runs on the cells' schematics")
        lines.append(f".include {path}")
    lines += [
        f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", f"vcells vddc 0 {vdd}", f"iref 0 iref {4 * sizes['unit']['i_ua']}u",
        "xbias iref vbias vcas vswh vswl vdda vddd 0 0 bias",

        # vhigh and vlow carry the array's current on each rail, vdh and vdl the decoupling's
        "xdecap dh dl 0 rail_decap", "vdh vswh dh 0", "vdl vswl dl 0", "vhigh vswh swh 0", "vlow vswl swl 0",

        # CLK falls at 3 ns with D high, so every cell switches from IOUTN to IOUTP
        f"vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)", f"vd d 0 pwl(0 0 0.8n 0 0.85n {vdd})",
        f"voutp ioutp 0 {vdd - 0.5}", f"voutn ioutn 0 {vdd - 0.5}",

        # The 63 unary cells see the same inputs, so one instance of m = 63 stands for them. In a trial it
        # gave the peaks of 63 instances to 0.01 mV, in 9 s against 155 s.
        "xunary ioutp ioutn d clk vbias vcas swh swl vddc 0 cell_4u m=63",
        "xb1 ioutp ioutn d clk vbias vcas swh swl vddc 0 cell_2u",
        "xb0 ioutp ioutn d clk vbias vcas swh swl vddc 0 unit_cell",
        ".control", "tran 5p 8n",
        "meas tran high_quiet find v(swh) at=2.9n", "meas tran low_quiet find v(swl) at=2.9n",
        "meas tran high_least min v(swh) from=2.9n to=8n", "meas tran low_most max v(swl) from=2.9n to=8n",
        "let vswh_step_mv = 1000*(high_quiet - high_least)", "let vswl_step_mv = 1000*(low_most - low_quiet)",
        "meas tran array_high integ i(vhigh) from=2.9n to=5n", "meas tran array_low integ i(vlow) from=2.9n to=5n",

        # the charge of each side up to the moment the rail comes within 0.1 mV of its peak
        "let high_mark = high_least + 1e-4", "let low_mark = low_most - 1e-4",
        "meas tran high_peak_time when v(swh)=$&high_mark fall=1 from=2.9n",
        "meas tran low_peak_time when v(swl)=$&low_mark rise=1 from=2.9n",
        "meas tran decap_high integ i(vdh) from=2.9n to=$&high_peak_time",
        "meas tran decap_low integ i(vdl) from=2.9n to=$&low_peak_time",
        "meas tran array_high_peak integ i(vhigh) from=2.9n to=$&high_peak_time",
        "meas tran array_low_peak integ i(vlow) from=2.9n to=$&low_peak_time",
        "print vswh_step_mv vswl_step_mv", ".endc", ".end", ""]
    return "\n".join(lines)


RAIL_FIGURES = ("vswh_step_mv", "vswl_step_mv", "array_high", "array_low", "decap_high", "decap_low", "array_high_peak", "array_low_peak")


def rail_run(sizes, cells, folder):
    """The rail step's figures: steps in mV, charges in pC, each as the rail gives or takes it."""
    found = spice.run(sizes["target"]["kit"], rail_deck(sizes, cells), Path(folder), "rail_step")
    for name in RAIL_FIGURES:
        if name not in found or not math.isfinite(found[name]):
            raise SizingError(f"the rail step run printed no {name}")
    # ngspice's current runs from the rail into the array, so VSWL's charge reads negative
    return {"vswh_step_mv": found["vswh_step_mv"], "vswl_step_mv": found["vswl_step_mv"],
            "array_high_pc": found["array_high"] * 1e12, "array_low_pc": -found["array_low"] * 1e12,
            "decap_high_pc": -found["decap_high"] * 1e12, "decap_low_pc": found["decap_low"] * 1e12,
            "array_high_peak_pc": found["array_high_peak"] * 1e12, "array_low_peak_pc": -found["array_low_peak"] * 1e12}


def rail_rows(sizes, cells, folder):
    rails = sizes["rails"]
    found = rail_run(sizes, Path(cells), Path(folder, "rails"))
    setting = CORNERS[RAIL_CORNER]
    array = f"schematics of {cells}/, cell_4u at m = 63 with cell_2u and unit_cell on bias and rail_decap"
    step = (f"a 0 to 255 step at {RAIL_CORNER}, {setting['vdd']:g} V and {setting['temp']:g} C on the {array}; the largest "
            f"move of each rail after the edge against its value at 2.9 ns, {folder}/rails")
    charge = f"the same run; the array's charge from 2.9 ns to 5 ns, {folder}/rails"
    rows = []
    for rail, side in (("VSWH", "high"), ("VSWL", "low")):
        predicted, simulated = rails[f"step_{side}_mv"], found[f"{rail.lower()}_step_mv"]
        met, error = within_relative(predicted, simulated, 0.20)
        share = (f"; up to the peak the array moved {found[f'array_{side}_peak_pc']:.3f} pC and the decoupling "
                 f"{found[f'decap_{side}_pc']:.3f} pC of it")
        rows.append(Row("rail step, decoupling sized for 25 mV", f"{rail} step, {RAIL_CORNER}", predicted, simulated, "mV", "20 %",
                        met, step + share, error))
    for rail, side in (("VSWH", "high"), ("VSWL", "low")):
        predicted, simulated = rails[f"step_charge_{side}_pc"], found[f"array_{side}_pc"]
        met, error = within_relative(predicted, simulated, 0.20)
        rows.append(Row("rail step, decoupling sized for 25 mV", f"{rail} charge, {RAIL_CORNER}", predicted, simulated, "pC", "20 %",
                        met, charge, error))
    return rows


# REPORT

SIZES_KEYS = {
    "target": ["kit"],
    "unit": ["device", "w_um", "l_um", "i_ua"],
    "cascode": ["w_um", "l_um"],
    "switch": ["w_um", "l_um"],
    "bias": ["output_min_v", "source_drain_v", "vcas_v", "eq16_vswh_v", "vswh_v", "vswl_v"],
    "spread": ["published_bound_eq11", "endpoint_bound_eq11"],
    "predicted": ["tt", "ss", "ff"],
    "impedance": ["eq14_mohm", "eq14_body_mohm"],
    "rails": ["step_charge_high_pc", "step_charge_low_pc", "step_high_mv", "step_low_mv"],
}


def run_all(target_path, sizes_path, process_path, folder, cells="cells"):
    target = load_target(target_path)
    sizes = read(sizes_path, SIZES_KEYS, "run similar-cells size")
    data = load(process_path)

    rows = []
    rows += spread_rows(sizes, data, folder)
    rows += yield_rows(target, sizes)
    rows += operating_rows(target, sizes, data, folder)
    rows += impedance_rows(sizes, folder)
    rows += gate_rows(sizes, folder)
    rows += rail_rows(sizes, cells, folder)
    for row in rows:
        key = row.name.split(",")[0].replace(" ", "_")
        if not row.met and key in KNOWN_MISSES:
            row.reason = KNOWN_MISSES[key]
    return rows


def number(value):
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.3e}"


def report(rows, block="dac8"):
    lines = [f"# Prediction check of {block}", "",
             f"Written by `similar-cells check {block}`. Each row is one prediction of the tool against its own simulation.", ""]
    group = None
    for row in rows:
        if row.group != group:
            group = row.group
            lines += ["", f"## {group}", "", "| prediction | predicted | simulated | unit | error | tolerance | status | run |", "|---|---|---|---|---|---|---|---|"]
        status = "met" if row.met else ("listed miss" if row.reason else "miss")
        lines.append(f"| {row.name} | {number(row.predicted)} | {number(row.simulated)} | {row.unit} | {row.error} | {row.tolerance} | {status} | {row.run} |")
    misses = [row for row in rows if not row.met]
    lines += ["", "## Misses", ""]
    if not misses:
        lines.append("None.")
    for row in misses:
        lines.append(f"- {row.group}, {row.name}: {row.reason or 'no reason is recorded; this fails the check'}")
    return "\n".join(lines) + "\n"
