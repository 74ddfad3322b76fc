"""Linearity, gain, input window, overhead and settling of cim16 from the column bench's results."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from cim_results import BadRun, read as read_results  # noqa: E402
from similar_cells import behaviour, spice  # noqa: E402
from similar_cells.kit import SizingError  # noqa: E402
from similar_cells.toml_text import read  # noqa: E402

SIZES = ROOT / "design/cim16.sizes.toml"
TARGET = ROOT / "design/dac8.target.toml"  # the DAC's output swing is the window of the mirror input

# Files of benches/cim_column.sp, each with its header
LEVELS = ("column_levels.txt", ["v-sweep", "code", "i_cl", "i_in"])
WINDOW = ("column_window.txt", ["v-sweep", "v_in", "v_vdda", "i_in", "i_vdda"])
SETTLE = ("column_settle.txt", ["time", "x", "i_cl"])
BAND_LSB = 0.5  # the settling row's band


# INPUTS
def read_settings(sizes_path, target_path):
    try:
        sizes = read(sizes_path, {"column": ["rows", "code_low", "code_high"]}, "run similar-cells size cim16")
        target = read(target_path, {"supply": ["output_swing_v"]}, "see design/dac8.target.toml")
    except SizingError as error:
        raise BadRun(str(error)) from None
    column = sizes["column"]
    rows, codes = column["rows"], (column["code_low"], column["code_high"])
    if not (isinstance(rows, int) and rows > 0 and all(isinstance(code, int) for code in codes) and codes[0] < codes[1]):
        raise BadRun(f"{sizes_path} gives {rows} rows and codes {codes[0]} to {codes[1]}")
    return {"rows": rows, "codes": codes, "swing_v": target["supply"]["output_swing_v"]}


# LEVELS
def levels(table, rows, codes):
    """{code: (I_CL of 0 to rows rows, fixture current)}. The sweep's write point, step -1, carries no level."""
    found = {code: {} for code in codes}
    for step, code, i_cl, i_in in zip(table["v-sweep"], table["code"], table["i_cl"], table["i_in"]):
        if step < 0:
            continue
        if code not in found:
            raise BadRun(f"the levels hold code {code:g}, which is neither {codes[0]} nor {codes[1]}")
        if step != round(step) or step > rows:
            raise BadRun(f"the levels hold a step of {step:g} rows, not one of 0 to {rows}")
        if int(step) in found[code]:
            raise BadRun(f"the levels give {step:g} rows at code {code:g} twice")
        if i_in <= 0:
            raise BadRun(f"the fixture carries {i_in:g} A at code {code:g}")
        found[code][int(step)] = (i_cl, i_in)

    result = {}
    for code, points in found.items():
        missing = [step for step in range(rows + 1) if step not in points]
        if missing:
            raise BadRun(f"the levels of code {code} lack {len(missing)} of the {rows + 1} steps, first {missing[0]} rows")
        result[code] = (np.array([points[step][0] for step in range(rows + 1)]), points[rows][1])
    return result


def linearity(found, codes):
    """INL and DNL at each code, LSB, endpoint fit."""
    outputs = np.array([found[code][0] for code in codes])
    try:
        return behaviour.inl_endpoint(outputs), behaviour.dnl(outputs)
    except ValueError as error:
        raise BadRun(f"levels: {error}") from None


def gain_errors(found, codes):
    """I_CL of all rows against the fixture current at each code, %."""
    return np.array([100 * (found[code][0][-1] / found[code][1] - 1) for code in codes])


# WINDOW AND OVERHEAD
def window_points(table, codes):
    """The sweep from the lowest code to the highest, one point per code; the code under it is the write point."""
    keep = table["v-sweep"] > codes[0] - 0.5
    expected = np.arange(codes[0], codes[1] + 1)
    sweep = table["v-sweep"][keep]
    if sweep.shape != expected.shape or not np.allclose(sweep, expected, rtol=0, atol=1e-6):
        raise BadRun(f"the window sweep does not run through every code from {codes[0]} to {codes[1]}")
    return {name: values[keep] for name, values in table.items()}


def window_margins(points, swing_v):
    """Distance of IIN inside VDDA - swing to VDDA at each code, mV, negative outside."""
    v_in, v_vdda = points["v_in"], points["v_vdda"]
    return 1000 * np.minimum(v_in - (v_vdda - swing_v), v_vdda - v_in)


def overhead_ma(points, code):
    """VDDA pin current less the fixture current at code, mA."""
    at = np.nonzero(np.isclose(points["v-sweep"], code, rtol=0, atol=1e-6))[0]
    return 1000 * (points["i_vdda"][at[0]] - points["i_in"][at[0]])


# SETTLING
def settle(table, final, lsb):
    """Time from the middle of the x edge until I_CL stays within BAND_LSB of final, ns, and the last point's error."""
    time, x, current = table["time"], table["x"], table["i_cl"]
    if not np.all(np.diff(time) > 0):
        raise BadRun("the settling run's time does not rise")
    high = x[-1]
    if not (high > 0 and x[0] <= 0.1 * high):
        raise BadRun("x does not step from low to high in the settling run")

    # Middle of the x edge
    k = int(np.nonzero(x >= high / 2)[0][0])
    middle = time[k - 1] + (high / 2 - x[k - 1]) / (x[k] - x[k - 1]) * (time[k] - time[k - 1])

    # Last time outside the band
    error = np.abs(current - final) / lsb
    outside = np.nonzero((time > middle) & (error > BAND_LSB))[0]
    if outside.size == 0:
        raise BadRun(f"I_CL stays within {BAND_LSB} LSB of its final value from the middle of the x edge on, "
                     "so x did not step it")
    last = int(outside[-1])
    if last == len(time) - 1:
        raise BadRun(f"I_CL is {error[-1]:.3g} LSB from its final value at the end of the settling run, "
                     f"{1e9 * time[-1]:g} ns")
    crossing = time[last] + (error[last] - BAND_LSB) / (error[last] - error[last + 1]) * (time[last + 1] - time[last])
    return 1e9 * (crossing - middle), float(error[-1])


# FIGURES
def figures(run, settings):
    rows, codes = settings["rows"], settings["codes"]
    found = levels(read_results(run / LEVELS[0], LEVELS[1]), rows, codes)
    inl, dnl = linearity(found, codes)
    gain = gain_errors(found, codes)
    points = window_points(read_results(run / WINDOW[0], WINDOW[1]), codes)
    margins = window_margins(points, settings["swing_v"])

    # The final value is the DC level of all rows at the lowest code, one LSB a row's current there.
    low = found[codes[0]][0]
    settle_ns, end_lsb = settle(read_results(run / SETTLE[0], SETTLE[1]), low[-1], (low[-1] - low[0]) / rows)
    return {
        "inl_lsb": float(inl.max()), "dnl_lsb": float(dnl.max()), "gain_error_pct": float(np.abs(gain).max()),
        "compliance_margin_mv": float(margins.min()), "overhead_ma": overhead_ma(points, codes[1]),
        "settle_ns": settle_ns,
        "inl_low_lsb": inl[0], "inl_high_lsb": inl[1], "dnl_low_lsb": dnl[0], "dnl_high_lsb": dnl[1],
        "gain_low_pct": gain[0], "gain_high_pct": gain[1], "settle_end_lsb": end_lsb,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--sizes", default=SIZES, type=Path)
    parser.add_argument("--target", default=TARGET, type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.run:
            raise BadRun("no run folder, which signoff gives in SIGNOFF_DIR")
        result = figures(Path(args.run), read_settings(args.sizes, args.target))
    except BadRun as error:
        print(f"cim_column_post: error: {error}", file=sys.stderr)
        return 1
    return spice.print_figures("cim_column_post", result)


if __name__ == "__main__":
    sys.exit(main())
