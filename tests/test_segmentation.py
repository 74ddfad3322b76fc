import math

import pytest

from similar_cells import segmentation

# Cost figures of design/dac8.target.toml
UNIT_AREA, SLICE_AREA, DECODER_AREA = 41, 165, 500   # um2
QUANTILE = 3.0          # C at 99.73 % yield
UNIT_SIGMA = 0.008


# CONTROL LINES AND DECODER AREA

def test_paper_nine_bits_row_column():
    # 4 and 5 inputs: 15 + 31 = 46 lines
    assert segmentation.decoder_inputs(9, 2) == [4, 5]
    assert segmentation.control_lines(9, 2) == 46


def test_paper_nine_bits_3d():
    # 3 inputs each: 3 * 7 = 21 lines
    assert segmentation.decoder_inputs(9, 3) == [3, 3, 3]
    assert segmentation.control_lines(9, 3) == 21


def test_paper_nine_bits_decoder_area():
    # In 3-to-7 decoders: 2^(4-3) + 2^(5-3) = 6 in rows and columns, 3 * 2^0 = 3 in 3-D
    assert segmentation.decoder_area(9, 2) == pytest.approx(6.0)
    assert segmentation.decoder_area(9, 3) == pytest.approx(3.0)
    assert segmentation.decoder_area(9, 3) == pytest.approx(segmentation.decoder_area(9, 2) / 2)


def test_six_unary_bits_of_dac8():
    # Rows and columns: 2 * 7 = 14 lines, 3-D: 3 * 3 = 9 lines
    assert segmentation.control_lines(6, 2) == 14
    assert segmentation.control_lines(6, 3) == 9
    assert segmentation.decoder_area(6, 2) == pytest.approx(2.0)
    assert segmentation.decoder_area(6, 3) == pytest.approx(1.5)


def test_no_unary_bits_need_no_decoder():
    assert segmentation.decoder_inputs(0, 2) == []
    assert segmentation.control_lines(0, 2) == 0
    assert segmentation.decoder_area(0, 3) == 0


# CELLS AND DNL

@pytest.mark.parametrize("unary_bits, cells", [(6, 65), (0, 8), (8, 255), (7, 128)])
def test_cell_count(unary_bits, cells):
    # 6 + 2: 63 unary cells and 2 binary cells; 7 + 1: 127 and 1
    assert segmentation.cell_count(8, unary_bits) == cells


def test_dnl_sigma_six_plus_two():
    # At the carry into a unary cell, 1 + 2 units turn off and 4 turn on: sqrt(7) * 1 % = 2.6458 %
    assert segmentation.dnl_sigma(8, 6, 0.01) == pytest.approx(0.01 * math.sqrt(7), rel=1e-12)


def test_dnl_sigma_all_binary():
    # At mid-scale 127 units turn off and 128 turn on: sqrt(255) * 1 % = 15.969 %
    assert segmentation.dnl_sigma(8, 0, 0.01) == pytest.approx(0.15969, rel=1e-4)


def test_dnl_sigma_all_unary():
    # Each step turns on one unit
    assert segmentation.dnl_sigma(8, 8, 0.01) == pytest.approx(0.01, rel=1e-12)


# CHOICE OF SPLIT

def test_choose_picks_six_for_dac8():
    rows = segmentation.study(8, UNIT_SIGMA, QUANTILE, SLICE_AREA, UNIT_AREA, DECODER_AREA)
    chosen = segmentation.choose(rows, 8, 0.5)
    assert chosen["unary_bits"] == 6

    # 255 * 41 + 65 * 165 = 21180 um2, 2 * 500 um2 of decoders, 3 * 0.8 % * sqrt(7) = 0.0635 LSB
    assert chosen["analog_area"] == pytest.approx(21180)
    assert chosen["decoder_area_row_column"] == pytest.approx(1000)
    assert chosen["decoder_area_3d"] == pytest.approx(750)
    assert chosen["dnl_lsb"] == pytest.approx(0.0635, abs=1e-4)


def split(unary_bits, analog_area, decoder_area=0.0, dnl_lsb=0.1):
    return {"unary_bits": unary_bits, "analog_area": analog_area, "decoder_area_row_column": decoder_area, "dnl_lsb": dnl_lsb}


# At 4 bits the paper's share allows 3 and 4 unary bits
@pytest.mark.parametrize("rows, unary_bits", [
    ([split(3, 100), split(4, 200)], 3),     # cheaper first
    ([split(3, 200), split(4, 100)], 4),     # cheaper last
    ([split(4, 100), split(3, 200)], 4),
    ([split(4, 200), split(3, 100)], 3),
])
def test_choose_picks_least_area(rows, unary_bits):
    assert segmentation.choose(rows, 4, 0.5)["unary_bits"] == unary_bits


def test_choose_counts_decoder_area():
    # 100 + 150 against 200 + 10
    rows = [split(3, 100, decoder_area=150), split(4, 200, decoder_area=10)]
    assert segmentation.choose(rows, 4, 0.5)["unary_bits"] == 4


def test_choose_skips_split_past_dnl_limit():
    rows = [split(3, 100, dnl_lsb=0.51), split(4, 200, dnl_lsb=0.49)]
    assert segmentation.choose(rows, 4, 0.5)["unary_bits"] == 4


def test_choose_skips_split_below_paper_share():
    # 2 of 4 bits is below 75 %
    rows = [split(2, 50), split(3, 200)]
    assert segmentation.choose(rows, 4, 0.5)["unary_bits"] == 3


@pytest.mark.parametrize("rows", [
    [],
    [split(2, 50)],
    [split(3, 100, dnl_lsb=0.6), split(4, 200, dnl_lsb=0.7)],
])
def test_choose_fails_when_nothing_is_allowed(rows):
    with pytest.raises(ValueError, match="no split meets"):
        segmentation.choose(rows, 4, 0.5)
