import math

import numpy as np
import pytest

from similar_cells import behaviour, equations, floorplan, linearity

I_U = 2e-3 / 255
VDDA = 3.3
LOAD = 250.0
VOLTAGES = (2.8, 3.05)  # the array bench's VDDA - 0.5 V and VDDA - 0.25 V
UNITS = {name: units for name, units, _ in floorplan.cells(6, 2)}
ROW_SIX = [4 * k for k in range(49, 57)]  # turn-on codes of logical row 6


def flat(units, unit_current=I_U):
    """Points of cells with no output conductance, each carrying units[name] unit currents."""
    return {name: [(voltage, units[name] * unit_current) for voltage in VOLTAGES] for name in UNITS}


def with_impedance(z_unit_ohm, unit_current=I_U):
    """Points of ideal cells whose unit current falls by 1 / z_unit_ohm per volt of lower output voltage."""
    return {name: [(voltage, units * (unit_current + (voltage - VOLTAGES[0]) / z_unit_ohm)) for voltage in VOLTAGES]
            for name, units in UNITS.items()}


def changed(**extra_units):
    units = dict(UNITS)
    for name, extra in extra_units.items():
        units[name] += extra
    return units


# CELLS AND CODES

def test_cells_turn_on_in_the_decoders_order():
    on = linearity.switched_on(6, 2)
    names = linearity.cell_names(6, 2)
    assert names[:3] == ["xb0", "xb1", "xu1"] and names[-1] == "xu63"

    # xu17 from code 68, xb1 on bit 1
    xu17, xb1 = names.index("xu17"), names.index("xb1")
    assert on[67, xu17] == 0 and on[68, xu17] == 1 and on[255, xu17] == 1
    assert [on[code, xb1] for code in (1, 2, 3, 4, 6)] == [0, 1, 1, 0, 1]

    # Units that are on add up to the code
    units = np.array([UNITS[name] for name in names])
    assert np.array_equal(on @ units, np.arange(256))


def test_physical_tiles_follow_the_order():
    tiles = linearity.physical_tiles(6)
    assert tiles["xu17"] == (2, 3)  # logical (2, 0)
    assert tiles["xu1"] == (3, 3)
    assert tiles["binary"] == (7, 7)
    assert linearity.physical_tiles(6, range(8))["xu17"] == (2, 0)
    with pytest.raises(ValueError):
        linearity.physical_tiles(6, [0, 1, 2, 3, 4, 5, 6, 6])


# EQUAL CELLS

def test_equal_cells_give_no_error():
    result = linearity.loop(flat(UNITS), VDDA, LOAD)
    assert result.outputs == pytest.approx(np.arange(256) * I_U, rel=1e-12, abs=1e-18)
    assert result.lsb == pytest.approx(I_U, rel=1e-12)
    assert result.inl_lsb < 1e-9
    assert result.dnl_lsb < 1e-9


# OUTPUT VOLTAGE OF EACH CODE

def test_ioutp_sits_on_each_line_at_its_own_voltage():
    """At every code, I_P is the sum of the lines of the cells that are on, each read at VDDA - R_L I_P."""
    points = {}
    for k, (name, units) in enumerate(UNITS.items()):
        low = units * I_U * (1 + 0.001 * (k % 7))
        points[name] = [(VOLTAGES[0], low), (VOLTAGES[1], low + units * 0.25 / (3e6 + 1e5 * k))]
    result = linearity.loop(points, VDDA, LOAD)

    on = linearity.switched_on(6, 2)
    names = linearity.cell_names(6, 2)
    for code in (1, 3, 68, 128, 255):
        voltage = VDDA - LOAD * result.outputs[code]
        total = 0.0
        for k, name in enumerate(names):
            if on[code, k]:
                (v1, i1), (v2, i2) = points[name]
                total += i1 + (i2 - i1) / (v2 - v1) * (voltage - v1)
        assert result.outputs[code] == pytest.approx(total, rel=1e-12)


def test_five_megohm_per_lsb_bows_the_transfer():
    """Each unit falls by 1 / Z per volt, Z = 5 MOhm, and carries I_0 = I_U + 0.5 / Z at VDDA.

    At code c the c units carry c (I_0 - R_L I_P / Z), so I_P = c I_0 / (1 + c R_L / Z), a curve above its chord.
    Its largest distance from the chord is R_L N^2 / (4 Z) = 250 * 256^2 / (4 * 5e6) = 0.819 LSB, to
    first order, and the worst code sits near mid-scale. At code 255, I_P = 255 I_0 / 1.01275.
    """
    z = 5e6
    result = linearity.loop(with_impedance(z), VDDA, LOAD)
    unit_at_vdda = I_U + 0.5 / z
    assert result.outputs[255] == pytest.approx(255 * unit_at_vdda / (1 + 255 * LOAD / z), rel=1e-12)
    assert equations.impedance_inl(LOAD, 8, z) == pytest.approx(0.8192)
    assert result.inl_lsb == pytest.approx(0.8192, rel=0.03)
    assert result.inl[result.inl_code] > 0
    assert 120 <= result.inl_code <= 136

    # Reading every cell at VDDA - 0.5 V alone hides the bow
    hidden = {name: [(voltage, pairs[0][1]) for voltage, _ in pairs] for name, pairs in with_impedance(z).items()}
    assert linearity.loop(hidden, VDDA, LOAD).inl_lsb < 1e-9


# GRADIENTS THROUGH THE ORDER

def test_row_gradient_through_the_symmetric_order():
    """A unit in physical row r carries I_U (1 + g (r - 3.5)), g = 0.002, the binary tile in row 7.

    Row offsets in the order (3, 4, 2, 5, 1, 6, 0, 7) are -0.5, 0.5, -1.5, 1.5, -2.5, 2.5, -3.5, 3.5.
    Each unary cell adds 4 g offset to the running error, so the error returns to zero after every
    pair of rows and is deepest at the end of logical row 6, code 224: -4 g 8 3.5 = -112 g units.
    At code 255 the error is -112 g + 7 (14 g) + 3 (3.5 g) = -3.5 g, so the endpoint LSB is 1 - 3.5 g / 255.
    INL at 224 = (-112 g + 3.5 g 224 / 255) / (1 - 3.5 g / 255) = -0.2179 LSB.
    The largest step is the first unary cell of row 6 after three binary units of row 7:
    4 (1 - 3.5 g) - 3 (1 + 3.5 g) = 1 - 24.5 g, DNL = (1 - 24.5 g) / (1 - 3.5 g / 255) - 1 = -0.0490 LSB.
    """
    g = 0.002
    lsb = 1 - 3.5 * g / 255
    result = linearity.loop(linearity.gradient(I_U, g, 0.0, VOLTAGES), VDDA, LOAD)
    assert result.inl_lsb == pytest.approx((112 * g - 3.5 * g * 224 / 255) / lsb, rel=1e-9)
    assert result.inl_code == 224
    assert result.inl[224] < 0
    assert result.dnl_lsb == pytest.approx(abs((1 - 24.5 * g) / lsb - 1), rel=1e-9)
    assert result.dnl_code in ROW_SIX
    assert result.dnl[result.dnl_code - 1] < 0


def test_row_gradient_in_plain_order_is_worse():
    """In the order 0..7 the first four rows all sit below the centre.

    The error falls to -4 g 8 (3.5 + 2.5 + 1.5 + 0.5) = -256 g at code 128 and the endpoint is the same,
    so INL = (256 g - 3.5 g 128 / 255) / (1 - 3.5 g / 255) = 0.5085 LSB, past the 0.5 LSB of the
    specification where the symmetric order gives 0.2179 LSB.
    """
    g = 0.002
    lsb = 1 - 3.5 * g / 255
    plain = linearity.loop(linearity.gradient(I_U, g, 0.0, VOLTAGES, order=range(8)), VDDA, LOAD)
    symmetric = linearity.loop(linearity.gradient(I_U, g, 0.0, VOLTAGES), VDDA, LOAD)
    assert plain.inl_lsb == pytest.approx((256 * g - 3.5 * g * 128 / 255) / lsb, rel=1e-9)
    assert plain.inl_code == 128
    assert plain.inl_lsb > 2 * symmetric.inl_lsb


def test_column_gradient_through_the_symmetric_order():
    """A unit in physical column c carries I_U (1 + h (c - 3.5)), h = 0.002, the binary tile in column 7.

    Inside each row the running error is -0.5, 0, -1.5, 0, -2.5, 0, -3.5, 0 times 4 h, so it is at most
    14 h below the line, first at code 28: (-14 h + 3.5 h 28 / 255) / LSB = -0.02723 LSB.
    Row 7 has no unary cell in column 7, so the endpoint is 255 - 3.5 h as for rows. At code 251 the six
    unary cells of row 7 cancel and three binary units add 10.5 h:
    (10.5 h + 3.5 h 251 / 255) / (1 - 3.5 h / 255) = +0.02789 LSB, the worst.
    """
    h = 0.002
    lsb = 1 - 3.5 * h / 255
    result = linearity.loop(linearity.gradient(I_U, 0.0, h, VOLTAGES), VDDA, LOAD)
    assert result.inl_lsb == pytest.approx((10.5 * h + 3.5 * h * 251 / 255) / lsb, rel=1e-9)
    assert result.inl_code == 251
    assert result.inl[28] == pytest.approx((-14 * h + 3.5 * h * 28 / 255) / lsb, rel=1e-9)


def test_gradient_currents_of_one_tile():
    """xu17 sits in physical tile (2, 3): 4 I_U (1 + 0.01 (2 - 3.5) + 0.02 (3 - 3.5)) = 4 I_U 0.975.

    The binary tile (7, 7) gives xb1 2 I_U (1 + 0.035 + 0.07) = 2 I_U 1.105.
    """
    points = linearity.gradient(I_U, 0.01, 0.02, VOLTAGES)
    assert [voltage for voltage, _ in points["xu17"]] == list(VOLTAGES)
    assert [current for _, current in points["xu17"]] == pytest.approx([4 * I_U * 0.975] * 2)
    assert points["xb1"][0][1] == pytest.approx(2 * I_U * 1.105)
    assert len(points) == 65


# ONE CELL HIGH

def test_xu17_high_by_one_unit():
    """xu17 carries 5 I_U, the others their nominal units, so code 255 carries 256 I_U and the LSB is 256/255 I_U.

    Step 67 to 68 is 69 - 67 = 2 I_U: DNL = 2 255 / 256 - 1 = 0.9922 LSB, 1 LSB less the endpoint correction.
    From code 68 the error is c + 1 - 256 c / 255 = 1 - c / 255 units, largest at 68:
    INL = (1 - 68 / 255) 255 / 256 = 187 / 256 = 0.7305 LSB.
    """
    result = linearity.loop(flat(changed(xu17=1)), VDDA, LOAD)
    assert result.lsb == pytest.approx(256 / 255 * I_U, rel=1e-12)
    assert result.dnl_lsb == pytest.approx(2 * 255 / 256 - 1, rel=1e-9)
    assert result.dnl_code == 68
    assert result.inl_lsb == pytest.approx(187 / 256, rel=1e-9)
    assert result.inl_code == 68

    # Same magnitudes as the package's array form
    outputs = result.outputs[None, :] / I_U
    assert behaviour.inl_endpoint(outputs)[0] == pytest.approx(result.inl_lsb, rel=1e-9)
    assert behaviour.dnl(outputs)[0] == pytest.approx(result.dnl_lsb, rel=1e-9)


# WORST OF EITHER SIGN

@pytest.mark.parametrize("errors, index, size", [
    ([0.1, 0.3, -0.2, 0.0], 1, 0.3),
    ([0.1, 0.2, -0.3, 0.0], 2, 0.3),
    ([-0.4, 0.35], 0, 0.4),
    ([0.35, -0.4], 1, 0.4),
])
def test_worst_takes_the_largest_magnitude(errors, index, size):
    assert linearity.worst(errors) == (index, pytest.approx(size))


@pytest.mark.parametrize("errors", [[], [0.1, math.nan], [math.inf]])
def test_worst_refuses_no_finite_errors(errors):
    with pytest.raises(ValueError):
        linearity.worst(errors)


@pytest.mark.parametrize("high, low, sign, codes", [(0.3, 0.2, 1, range(40, 44)), (0.2, 0.3, -1, range(120, 124))])
def test_inl_worst_of_either_sign(high, low, sign, codes):
    """xu10 is high and xu11 low by the same amount, so codes 40 to 43 stand high by that amount.

    xu30 is low and xu31 high by another amount, so codes 120 to 123 stand low by it. The endpoint and the LSB
    are unchanged, and INL is the larger of the two, at whichever place it is.
    """
    units = changed(xu10=high, xu11=-high, xu30=-low, xu31=low)
    result = linearity.loop(flat(units), VDDA, LOAD)
    assert result.inl_lsb == pytest.approx(max(high, low), rel=1e-9)
    assert result.inl_code in codes
    assert np.sign(result.inl[result.inl_code]) == sign


@pytest.mark.parametrize("high, low, size, code", [
    (0.3, 0.2, 1.3 * 255 / 255.1 - 1, 40),
    (0.2, 0.3, 1 - 0.7 * 255 / 254.9, 160),
])
def test_dnl_worst_of_either_sign(high, low, size, code):
    """xu10 (on at 40) is high and xu40 (on at 160) low.

    With +0.3 and -0.2 the LSB is 255.1 / 255 units: step 40 is 1.3 / LSB - 1 = +0.2995 and step 160
    0.8 / LSB - 1 = -0.2003. With +0.2 and -0.3 the LSB is 254.9 / 255: +0.2005 and -0.2997.
    """
    result = linearity.loop(flat(changed(xu10=high, xu40=-low)), VDDA, LOAD)
    assert result.dnl_lsb == pytest.approx(size, rel=1e-9)
    assert result.dnl_code == code


# LOOP INPUT

def test_loop_refuses_cells_missing_or_extra():
    points = flat(UNITS)
    del points["xu63"]
    with pytest.raises(ValueError, match="xu63"):
        linearity.loop(points, VDDA, LOAD)
    points = flat(UNITS)
    points["xu64"] = points["xu63"]
    with pytest.raises(ValueError, match="xu64"):
        linearity.loop(points, VDDA, LOAD)


def test_loop_refuses_a_dead_array():
    with pytest.raises(ValueError, match="does not rise"):
        linearity.loop(flat(UNITS, 0.0), VDDA, LOAD)


def test_loop_refuses_a_supply_that_is_not_a_number():
    with pytest.raises(ValueError):
        linearity.loop(flat(UNITS), math.nan, LOAD)


# CURRENTS FILE

@pytest.fixture
def good_file(tmp_path):
    path = tmp_path / "cell_currents.csv"
    linearity.write_currents(path, flat(changed(xu17=1)))
    return path


def rewrite_xu9(lines, text):
    """The lines with xu9's point at 3.05 V replaced by text."""
    return [text if line.startswith("xu9,3.05,") else line for line in lines]


def edited(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_currents_file_reads_back(good_file):
    points = linearity.read_currents(good_file)
    assert points["xu17"] == [(VOLTAGES[0], 5 * I_U), (VOLTAGES[1], 5 * I_U)]
    assert linearity.loop(points, VDDA, LOAD).inl_lsb == pytest.approx(187 / 256, rel=1e-9)


def test_currents_file_may_list_cells_in_any_order(good_file):
    edited(good_file, lambda lines: [lines[0]] + lines[:0:-1])
    assert len(linearity.read_currents(good_file)) == 65


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("xu40,")], "no currents of xu40"),
    (lambda lines: lines + ["xu64,2.8,3.1e-05", "xu64,3.05,3.1e-05"], "xu64"),
    (lambda lines: lines + [line for line in lines if line.startswith("xu5,")], "xu5 at .* a second time"),
    (lambda lines: lines + ["xu5,3.0,3.1e-05"], "xu5 needs 2 points, not 3"),
    (lambda lines: [line for line in lines if not line.startswith("xu5,3.05")], "xu5 needs 2 points, not 1"),
    (lambda lines: rewrite_xu9(lines, "xu9,2.8,3.1e-05"), "xu9 at 2.8 V a second time"),
    (lambda lines: rewrite_xu9(lines, "xu9,3.0,3.1e-05"), "gives xu9 at"),
    (lambda lines: rewrite_xu9(lines, "xu9,3.05,nan"), "line 23 .* not a finite"),
    (lambda lines: rewrite_xu9(lines, "xu9,3.05,-inf"), "line 23 .* not a finite"),
    (lambda lines: rewrite_xu9(lines, "xu9,3.05,3.1.3e-05"), "line 23 is not"),
    (lambda lines: rewrite_xu9(lines, "xu9,3.053.1e-05"), "line 23 is not"),
    (lambda lines: rewrite_xu9(lines, "xu9,3.05,0,3.1e-05"), "line 23 is not"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: [], "header"),
])
def test_currents_file_must_be_whole(good_file, change, message):
    edited(good_file, change)
    with pytest.raises(ValueError, match=message):
        linearity.read_currents(good_file)


def test_currents_file_with_equal_voltages_fails(tmp_path):
    points = {name: [(2.8, units * I_U), (2.8, units * I_U)] for name, units in UNITS.items()}
    path = tmp_path / "cell_currents.csv"
    linearity.write_currents(path, points)
    with pytest.raises(ValueError, match="second time"):
        linearity.read_currents(path)
    with pytest.raises(ValueError, match="both points at 2.8 V"):
        linearity.loop(points, VDDA, LOAD)


def test_missing_currents_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        linearity.read_currents(tmp_path / "cell_currents.csv")
