import math
from pathlib import Path

import numpy as np

from . import behaviour, montecarlo, spice
from .check import ARRAY_SEED, ARRAYS, SEEDS, Row, within_absolute, within_relative
from .cim16 import load_target, row_deck, row_point, worst_error
from .kit import SizingError
from .spice import CORNERS
from .toml_text import read

SPREAD_TOLERANCE = 0.10      # a sigma from 60 samples scatters by about 9 %
SIZED_SHARE = 0.85           # R15: the sized row's spread at most this share of the bound at every corner
YIELD_TOLERANCE = 0.002      # four binomial sigmas of a yield near 99.73 % over 10,000 columns
SYSTEMATIC_TOLERANCE_PCT = 0.1
SATURATION_MARGIN_V = 0.1    # the least V_DS over V_DSsat of the row source and the x switch, as the DAC's unit rows hold

# Misses that analysis explains. A miss that is not here fails the check.
KNOWN_MISSES = {
    "sigma_I/I_square_law_form": "at code 16 the row source runs at about 3 uA per square, in moderate inversion at every "
                                 "corner, where its gm/ID is below the square law's 2 / (V_GS - V_T), so the square-law "
                                 "form reads high; the gm/ID form is the one we size with",
}

SIZES_KEYS = {
    "target": ["kit"],
    "column": ["rows", "code_low", "code_high", "i_col_low_ua", "i_col_nominal_high_ua", "cl_below_vdda_v"],
    "row_source": ["device", "w_um", "l_um"],
    "switch": ["w_um", "l_um"],
    "foot": ["series", "parallel"],
    "length_study": ["l_um", "worst_pct", "chosen_l_um"],
    "spread": ["bound"],
    "predicted": ["levels", "eq11_published", "eq11_endpoint", "tt", "ss", "ff"],
}


def row_of(sizes):
    """The row as row_deck takes it, from a sizes file."""
    source, switch, foot = sizes["row_source"], sizes["switch"], sizes["foot"]
    return {"device": source["device"], "w_um": source["w_um"], "l_um": source["l_um"], "switch_w_um": switch["w_um"],
            "switch_l_um": switch["l_um"], "series": foot["series"], "parallel": foot["parallel"],
            "cl_below_vdda_v": sizes["column"]["cl_below_vdda_v"]}


# ROW SPREAD

def row_samples(kit, corner, row, current_a, folder, seeds):
    """I_row of one row with mismatch at each seed, on a foot without mismatch."""
    currents = []
    for seed in seeds:
        found = spice.run(kit, row_deck(kit, corner, row, current_a, mismatch=True, seed=seed), Path(folder, corner), f"seed{seed}")
        if "i_row" not in found:
            raise SizingError(f"the row run at {corner}, seed {seed} printed no i_row")
        currents.append(found["i_row"])
    return currents


def spread_rows(sizes, folder):
    kit, current = sizes["target"]["kit"], sizes["column"]["i_col_low_ua"] * 1e-6
    code, bound = sizes["column"]["code_low"], sizes["spread"]["bound"]
    row = row_of(sizes)
    rows, measured = [], {}
    for corner in CORNERS:
        measured[corner] = montecarlo.spread(row_samples(kit, corner, row, current, Path(folder, "spread"), SEEDS))
        run = f"{len(SEEDS)}-seed Monte Carlo of one row on a foot of mm_ok = 0 devices at code {code}, {corner}, {folder}/spread/{corner}"
        for form in ("square_law", "gm_id"):
            predicted = sizes["predicted"][corner][form]
            met, error = within_relative(predicted, measured[corner], SPREAD_TOLERANCE)
            rows.append(Row(f"row spread at code {code}, equations 7 to 10", f"sigma_I/I {form.replace('_', ' ')} form, {corner}", predicted,
                            measured[corner], "", f"{SPREAD_TOLERANCE:.0%}", met, run, error))

    # R15 margin on the same seeds
    limit = SIZED_SHARE * bound
    for corner in CORNERS:
        met = round(measured[corner] - limit, 9) <= 0
        rows.append(Row("row spread margin, R15", f"sized row at {corner}", limit, measured[corner], "",
                        f"at most {SIZED_SHARE} of {bound:.1%}", met,
                        f"the same {len(SEEDS)} seeds, {folder}/spread/{corner}", f"{measured[corner] - limit:+.4f}"))
    return rows


# LEVEL YIELD

def column_levels(units):
    """The column's output at 0 to all rows on, in nominal rows, for each drawn column of row currents."""
    units = np.asarray(units, dtype=float)
    if units.ndim != 2 or units.shape[1] < 1:
        raise ValueError("row currents come as one row of the array per column")
    return np.concatenate([np.zeros((units.shape[0], 1)), np.cumsum(units, axis=1)], axis=1)


def yield_rows(target, sizes):
    linearity, predicted = target["linearity"], sizes["predicted"]
    levels = predicted["levels"]
    if levels != target["column"]["rows"]:
        raise SizingError(f"the sizes hold equation 11 for {levels} levels, the target has {target['column']['rows']} rows")
    forms = [("published, error at full scale against a line through zero", predicted["eq11_published"], behaviour.error_at_full_scale),
             ("endpoint fit, INL over all levels", predicted["eq11_endpoint"], behaviour.inl_endpoint)]
    rows = []
    for name, bound, judge in forms:
        outputs = column_levels(behaviour.draw_units(ARRAYS, levels, bound, ARRAY_SEED))
        found = behaviour.yield_of(judge(outputs), linearity["inl_lsb"])
        met, error = within_absolute(linearity["yield"], found, YIELD_TOLERANCE)
        rows.append(Row(f"INL yield, equation 11 for {levels} levels", f"{name}, sigma_I/I = {bound:.4%}", linearity["yield"], found, "",
                        f"{YIELD_TOLERANCE:.1%} of yield", met, f"{ARRAYS} behavioural columns of {levels} rows, seed {ARRAY_SEED}", error))
    return rows


# OPERATING POINTS

def chosen_worst_pct(sizes):
    """The worst row error that the length study wrote for the chosen length, in %."""
    study = sizes["length_study"]
    lengths, worst = study["l_um"], study["worst_pct"]
    if not isinstance(lengths, list) or not isinstance(worst, list) or len(lengths) != len(worst):
        raise SizingError("the length study's l_um and worst_pct are not lists of one length each")
    if study["chosen_l_um"] not in lengths or study["chosen_l_um"] != sizes["row_source"]["l_um"]:
        raise SizingError(f"the chosen length {study['chosen_l_um']} um is not the row source's on the study's list")
    return worst[lengths.index(study["chosen_l_um"])]


def operating_rows(target, sizes, folder):
    kit, column = sizes["target"]["kit"], sizes["column"]
    margin = SATURATION_MARGIN_V
    currents = {column["code_low"]: column["i_col_low_ua"] * 1e-6, column["code_high"]: column["i_col_nominal_high_ua"] * 1e-6}
    row = row_of(sizes)
    predicted_worst = chosen_worst_pct(sizes)
    rows, errors = [], []
    for corner in CORNERS:
        for code, current in currents.items():
            point = row_point(kit, corner, row, current, Path(folder, "operating"), f"{corner}_code{code}")
            errors.append(100 * point["error"])
            run = (f"one row on the foot with an ideal I_col of {current * 1e6:.4g} uA, CL at VDDA - {column['cl_below_vdda_v']:g} V, "
                   f"{folder}/operating")
            for name, key in (("row source", "source_margin_v"), ("x switch", "x_margin_v")):
                value = point[key]
                rows.append(Row("operating points, R16", f"{name} V_DS - V_DSsat, code {code}, {corner}", margin, value, "V", "at least",
                                round(value - margin, 9) >= 0, run, f"{value - margin:+.4f}"))
            triode = point["w_vds_v"] < point["w_vdss_v"]
            rows.append(Row("operating points, R16", f"w switch V_DS, code {code}, {corner}", point["w_vdss_v"], point["w_vds_v"], "V",
                            "below V_DSsat, in triode by design", triode, run, f"{point['w_vds_v'] - point['w_vdss_v']:+.4f}"))

    # The length study's figure for the chosen length, from the same runs
    worst = worst_error(errors)
    met, error = within_absolute(predicted_worst, worst, SYSTEMATIC_TOLERANCE_PCT)
    rows.append(Row("row against I_col, length study", f"worst I_row / I_col - 1 at L = {sizes['row_source']['l_um']:g} um",
                    predicted_worst, worst, "%", f"{SYSTEMATIC_TOLERANCE_PCT:g} percentage points", met,
                    f"the operating-point runs at codes {column['code_low']} and {column['code_high']} and every corner, {folder}/operating", error))
    return rows


# REPORT

def run_all(target_path, sizes_path, folder):
    target = load_target(target_path)
    sizes = read(sizes_path, SIZES_KEYS, "run similar-cells size cim16")
    if sizes["target"]["kit"] != target["devices"]["kit"]:
        raise SizingError(f"{sizes_path} is for kit {sizes['target']['kit']}, the target names {target['devices']['kit']}")
    for corner in CORNERS:
        for form in ("square_law", "gm_id"):
            value = sizes["predicted"][corner].get(form) if isinstance(sizes["predicted"][corner], dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SizingError(f"{sizes_path} has no number at predicted.{corner}.{form}; run similar-cells size cim16")

    rows = []
    rows += spread_rows(sizes, folder)
    rows += yield_rows(target, sizes)
    rows += operating_rows(target, sizes, folder)
    for row in rows:
        key = row.name.split(",")[0].replace(" ", "_")
        if not row.met and key in KNOWN_MISSES:
            row.reason = KNOWN_MISSES[key]
    return rows
