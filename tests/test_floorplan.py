import pytest

from similar_cells import floorplan


# SYMMETRIC ORDER
def test_order_of_eight_rows():
    assert floorplan.symmetric_order(8) == [3, 4, 2, 5, 1, 6, 0, 7]


def test_order_cancels_a_linear_gradient_in_pairs():
    # rows 2k and 2k + 1 sit at equal distances on either side of the centre 3.5
    order = floorplan.symmetric_order(8)
    for k in range(0, 8, 2):
        assert order[k] + order[k + 1] == 7


@pytest.mark.parametrize("count", [0, 1, 7, -2, 8.0, True, "8"])
def test_order_refuses_an_odd_or_garbled_count(count):
    with pytest.raises(ValueError):
        floorplan.symmetric_order(count)


# CELLS AND TILES
def test_cells_of_the_converter():
    cells = floorplan.cells(6, 2)
    assert len(cells) == 65
    assert cells[:3] == [("xb0", 1, 1), ("xb1", 2, 2), ("xu1", 4, 4)]
    assert ("xu17", 4, 68) in cells
    assert sum(units for _, units, _ in cells) == 255


def test_tiles_of_the_converter():
    tiles = floorplan.tiles(6)
    assert len(tiles) == 64
    assert tiles["xu1"] == ((0, 0), (3, 3))
    assert tiles["xu17"] == ((2, 0), (2, 3))   # logical row 2 is physical row 2, column 0 is physical 3
    assert tiles["xu63"] == ((7, 6), (7, 0))
    assert tiles["binary"] == ((7, 7), (7, 7))
    physical = [place for _, place in tiles.values()]
    assert len(set(physical)) == 64


def test_tiles_refuse_an_odd_unary_count():
    with pytest.raises(ValueError):
        floorplan.tiles(5)


def test_floorplan_table():
    assert floorplan.floorplan({"unary_bits": 6}) == {"side": 8, "order": [3, 4, 2, 5, 1, 6, 0, 7], "binary_tile": [7, 7]}
