"""Wrong bits of the pattern bench: each read of a row against the bit that the writes before it left there."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from cim_results import BadRun, read as read_results  # noqa: E402
from similar_cells import spice  # noqa: E402
from similar_cells.kit import SizingError  # noqa: E402
from similar_cells.toml_text import read  # noqa: E402

SIZES = ROOT / "design/cim16.sizes.toml"
READS = ("pattern_reads.txt", ["time", "i_cl", "i_fixture", "d", "wl", "x"])  # of benches/cim_pattern.sp


def read_settings(path):
    try:
        column = read(path, {"column": ["rows", "mirror_ratio"]}, "run similar-cells size cim16")["column"]
    except SizingError as error:
        raise BadRun(str(error)) from None
    rows, ratio = column["rows"], column["mirror_ratio"]
    if not (isinstance(rows, int) and 0 < rows <= 52 and  # masks of up to 52 rows are exact in a float
            isinstance(ratio, (int, float)) and ratio > 0):
        raise BadRun(f"{path} gives {rows} rows and a mirror ratio of {ratio}")
    return rows, ratio


# LINES
def line_bits(table, rows):
    """D as 0 or 1, and WL and x as sets of rows (1 to rows), at each point of the trace."""
    if not np.all(np.diff(table["time"]) > 0):
        raise BadRun("the trace's time does not rise")
    if not np.all(np.isin(table["d"], (0, 1))):
        raise BadRun("D is not 0 or 1 throughout the trace")
    found = {}
    for name in ("wl", "x"):
        masks = table[name]
        if not np.all((masks == np.round(masks)) & (masks >= 0) & (masks < 2 ** rows)):
            raise BadRun(f"{name} holds a value that is no mask of {rows} rows")
        found[name] = [{row for row in range(1, rows + 1) if int(mask) >> (row - 1) & 1} for mask in masks]
    return table["d"].astype(int), found["wl"], found["x"]


# READS
def reads(table, rows, ratio):
    """(time, row, I_CL, I_col, expected bit) of each read, sampled in the middle of its x window.

    A row takes the level of D while its WL is high, and keeps it when WL falls."""
    time = table["time"]
    d, wl, x = line_bits(table, rows)
    stored, taking, windows = {}, {}, []
    start = None
    for k in range(len(time)):
        # Writes
        for row in wl[k]:
            if taking.setdefault(row, d[k]) != d[k]:
                raise BadRun(f"D changes while WL{row} is high, at {1e9 * time[k]:g} ns")
        for row in set(taking) - wl[k]:
            stored[row] = taking.pop(row)

        # Read windows
        if len(x[k]) > 1:
            raise BadRun(f"rows {', '.join(map(str, sorted(x[k])))} are read at once, at {1e9 * time[k]:g} ns")
        if x[k] and wl[k]:
            raise BadRun(f"row {min(x[k])} is read while WL{min(wl[k])} is high, at {1e9 * time[k]:g} ns")
        if x[k] and (k == 0 or x[k - 1] != x[k]):
            start = k
        if x[k] and (k == len(time) - 1 or x[k + 1] != x[k]):
            row = min(x[k])
            if row not in stored:
                raise BadRun(f"row {row} is read at {1e9 * time[k]:g} ns before any write")
            windows.append((0.5 * (time[start] + time[k]), row, stored[row]))

    found = []
    for middle, row, expected in windows:
        current = float(np.interp(middle, time, table["i_cl"]))
        i_col = float(np.interp(middle, time, table["i_fixture"])) / ratio
        found.append((middle, row, current, i_col, expected))
    return found


def judge(found, rows):
    """Wrong bits, the number of reads and the least read margin, % of I_col, negative for a wrong bit."""
    for row in range(1, rows + 1):
        for bit in (0, 1):
            if not any(read_row == row and expected == bit for _, read_row, _, _, expected in found):
                raise BadRun(f"row {row} is never read back holding {bit}, so the patterns do not test it")
    wrong, margins = 0, []
    for _, _, current, i_col, expected in found:
        if i_col <= 0:
            raise BadRun(f"I_col is {i_col:g} A")
        wrong += int(current > i_col / 2) != expected
        margins.append((current - i_col / 2) / i_col if expected else (i_col / 2 - current) / i_col)
    return {"wrong_bits": wrong, "reads": len(found), "read_margin_pct": 100 * min(margins)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--sizes", default=SIZES, type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.run:
            raise BadRun("no run folder, which signoff gives in SIGNOFF_DIR")
        rows, ratio = read_settings(args.sizes)
        table = read_results(Path(args.run) / READS[0], READS[1])
        result = judge(reads(table, rows, ratio), rows)
    except BadRun as error:
        print(f"cim_pattern_post: error: {error}", file=sys.stderr)
        return 1
    return spice.print_figures("cim_pattern_post", result)


if __name__ == "__main__":
    sys.exit(main())
