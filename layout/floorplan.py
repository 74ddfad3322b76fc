"""Floorplan that the source array and the switch array share, in micrometres.

x is measured from the left edge of physical column 0 of the 8 x 8 grid. Physical column c spans
c * COLUMN_PITCH to (c + 1) * COLUMN_PITCH, and physical row 0 is the source array's bottom row, the one
farthest from the switch array. Every tail leaves the source array's top edge and enters the switch array's
bottom edge at the same x, so the top level joins them with straight vertical wires.
"""

GRID = 0.005
COLUMN_PITCH = 18.0   # physical column of the grid in both arrays
TILE_X = 2.4          # left active edge of a tile's first source piece from its column's left edge
SLICE_GAP = 1.00      # piece pitch beyond the widest device, as current_cell has it
TAIL_OFFSET = 0.30    # tail via from a piece's left active edge, as source_piece has it
TRACKS = 9            # tail tracks in a column, the most tails that one column holds (column 7)
CHANNEL = 2.0         # least room between two tiles of a row for the VSS channel


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def piece_pitch(sizes):
    """Pitch of the source pieces in a tile and of the switch pairs in a slice, as current_cell has it."""
    width = max(sizes["unit"]["w_um"], sizes["cascode"]["w_um"], sizes["switch"]["w_um"])
    return snap(width + SLICE_GAP)


def track_pitch(sizes):
    """Pitch of the tail tracks, which spread over the span of a tile's four tail vias."""
    return snap(3 * piece_pitch(sizes) / (TRACKS - 1))


def tiles(sizes):
    """Physical tile of each cell, {cell name: (row, column)}, with xb0 and xb1 both on the binary tile.

    Unary cell xuk sits at logical (row, column) = divmod(k - 1, side) and at physical
    (order[row], order[column]), with side and order from the sizes file's [floorplan].
    """
    plan = sizes["floorplan"]
    side, order = plan["side"], plan["order"]
    if sorted(order) != list(range(side)):
        raise ValueError(f"[floorplan] order {order} is not a permutation of 0 to {side - 1}")
    found = {}
    for k in range(1, side * side):
        row, column = divmod(k - 1, side)
        found[f"xu{k}"] = (order[row], order[column])
    binary = tuple(plan["binary_tile"])
    found["xb0"] = found["xb1"] = binary
    return found


def tail_track(name, tile):
    """Track index of a cell's tail in its column: the tile's physical row, and row + 1 for xb0."""
    return tile[0] + (name == "xb0")


def tail_x(sizes):
    """{tail net name: x of its pin in um}, for xb0_tail, xb1_tail, xu1_tail .. xu63_tail in that order."""
    pitch = track_pitch(sizes)
    if TILE_X + 4 * piece_pitch(sizes) + CHANNEL > COLUMN_PITCH + 1e-9:
        raise ValueError(f"a tile of four pieces at {piece_pitch(sizes)} um and a VSS channel of {CHANNEL} um "
                         f"do not fit the column pitch of {COLUMN_PITCH} um")
    placed = tiles(sizes)
    names = ["xb0", "xb1"] + [f"xu{k}" for k in range(1, len(placed) - 1)]
    found = {}
    for name in names:
        row, column = placed[name]
        track = tail_track(name, (row, column))
        found[f"{name}_tail"] = snap(column * COLUMN_PITCH + TILE_X + TAIL_OFFSET + track * pitch)
    return found
