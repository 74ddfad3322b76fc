"""Cells of the segmented converter and their tiles in the square source array."""


def symmetric_order(count):
    """Physical row of each logical row, (3, 4, 2, 5, 1, 6, 0, 7) for 8.

    Consecutive logical rows sit on either side of the centre, so a linear gradient across the array cancels
    in pairs as the thermometer code fills the rows.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
        raise ValueError(f"a symmetric order needs an even count of rows, not {count!r}")
    half = count // 2
    order = []
    for k in range(half):
        order += [half - 1 - k, half + k]
    return order


def cells(unary_bits, binary_bits):
    """Every current cell as (name, units, code at which it turns on), the binary cells first.

    The binary cell of bit k is xbk. Unary cell xuk turns on at code k 2^binary_bits, so xu17 turns on at code 68.
    """
    weight = 2 ** binary_bits
    found = [(f"xb{k}", 2 ** k, 2 ** k) for k in range(binary_bits)]
    found += [(f"xu{k}", weight, k * weight) for k in range(1, 2 ** unary_bits)]
    return found


def tiles(unary_bits):
    """Logical and physical tile of each unary cell, {name: ((row, column), (row, column))}.

    Unary cell k sits at logical row and column divmod(k - 1, side), as the row-column decoder turns it on.
    The last logical tile has no unary cell; it holds the binary cells and a dummy unit.
    """
    if unary_bits % 2:
        raise ValueError(f"a square array needs an even count of unary bits, not {unary_bits}")
    side = 2 ** (unary_bits // 2)
    order = symmetric_order(side)
    found = {}
    for k in range(1, side * side):
        row, column = divmod(k - 1, side)
        found[f"xu{k}"] = ((row, column), (order[row], order[column]))
    found["binary"] = ((side - 1, side - 1), (order[side - 1], order[side - 1]))
    return found


def floorplan(converter):
    """The [floorplan] table of the sizes file."""
    unary_bits = converter["unary_bits"]
    side = 2 ** (unary_bits // 2)
    return {"side": side, "order": symmetric_order(side),
            "binary_tile": list(tiles(unary_bits)["binary"][1])}
