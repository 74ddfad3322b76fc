"""Write tests/faults/half_unit_length.patch from the current design/dac8.sizes.toml."""

import difflib
import re
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZES = "design/dac8.sizes.toml"
PATCH = "tests/faults/half_unit_length.patch"
GRID_UM = Decimal("0.005")  # the kit's 5 nm grid

HEADER = (
    "Deliberate test bug: halves the unit source length [unit] l_um, which must fail spec:unit_sigma.\n"
    "Written by tests/faults/make_half_unit_length.py from the sizes file. Rerun it when the sizes change.\n"
    "\n"
)


def halved(text):
    lines = text.splitlines(keepends=True)
    section = None
    for index, line in enumerate(lines):
        heading = re.match(r"\s*\[([^\]]+)\]", line)
        if heading:
            section = heading.group(1).strip()
            continue
        match = re.match(r"(\s*l_um\s*=\s*)([0-9.]+)(.*)", line, re.S)
        if section == "unit" and match:
            length = Decimal(match.group(2))
            half = (length / 2 / GRID_UM).quantize(Decimal(1), rounding=ROUND_HALF_UP) * GRID_UM
            value = f"{half.normalize():f}"
            if "." not in value:
                value += ".0"  # keep it a TOML float
            lines[index] = f"{match.group(1)}{value}{match.group(3)}"
            return lines
    sys.exit(f"{SIZES}: no l_um under [unit]")


def main():
    text = (ROOT / SIZES).read_text()
    diff = difflib.unified_diff(
        text.splitlines(keepends=True), halved(text), f"a/{SIZES}", f"b/{SIZES}"
    )
    (ROOT / PATCH).write_text(HEADER + "".join(diff))


if __name__ == "__main__":
    main()
