"""Columns of the results that the cim16 benches write with wrdata, wr_vecnames and wr_singlescale."""

import math
from pathlib import Path

import numpy as np


class BadRun(Exception):
    pass


def read(path, names):
    """{name: array} of a results file whose header is names, the scale first, in that order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BadRun(f"results file {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"results file {path} can't be read: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise BadRun(f"results file {path} is empty")
    header = [word.lower() for word in lines[0][1]]
    if header != names:
        raise BadRun(f"{path} has the columns {' '.join(header)}, not {' '.join(names)}")
    if len(lines) == 1:
        raise BadRun(f"{path} has a header and no values")

    rows = []
    for number, words in lines[1:]:
        try:
            if len(words) != len(names):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise BadRun(f"{path} line {number} is not {len(names)} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BadRun(f"{path} line {number} has a value that is not a finite number")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(names)}
