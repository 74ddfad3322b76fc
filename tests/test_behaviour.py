import math

import numpy as np
import pytest

from similar_cells import behaviour


def rows(*values):
    return np.array(values, dtype=float)


# CELLS AND TRANSFER

def test_cell_weights_of_six_plus_two():
    weights = behaviour.cell_weights(6, 2)
    assert weights[:3] == [1, 2, 4]
    assert len(weights) == 2 + 63
    assert sum(weights) == 255


def test_transfer_of_ideal_units_is_the_code():
    outputs = behaviour.transfer(np.ones((1, 255)), 6, 2)
    assert outputs.shape == (1, 256)
    assert np.array_equal(outputs[0], np.arange(256))


def test_transfer_of_small_array():
    # One binary bit (a cell of 1 unit) and one unary bit (a cell of 2 units)
    # Units 1.2 | 1.0, 1.1: cells 1.2 and 2.1, codes 0 to 3 give 0, 1.2, 2.1, 3.3
    outputs = behaviour.transfer(rows([1.2, 1.0, 1.1]), 1, 1)
    assert outputs[0] == pytest.approx([0.0, 1.2, 2.1, 3.3], abs=1e-12)


def test_transfer_thermometer_count():
    # Two unary bits over one binary bit: code 5 = binary 1 plus two unary cells of 2
    units = rows([1.0, 1.0, 1.0, 1.5, 1.5, 2.0, 2.0])
    outputs = behaviour.transfer(units, 2, 1)
    assert outputs[0, 5] == pytest.approx(1.0 + 2.0 + 3.0)


def test_transfer_refuses_wrong_unit_count():
    with pytest.raises(ValueError):
        behaviour.transfer(np.ones((1, 254)), 6, 2)


# INL AND DNL OF A SMALL ARRAY

SMALL = rows([0.0, 1.2, 2.1, 3.3])


def test_small_array_through_zero():
    # Errors against the code: 0, 0.2, 0.1, 0.3
    assert behaviour.inl_through_zero(SMALL)[0] == pytest.approx(0.3)
    assert behaviour.error_at_full_scale(SMALL)[0] == pytest.approx(0.3)


def test_small_array_endpoint():
    # LSB of the endpoint line = 3.3 / 3 = 1.1, line 0, 1.1, 2.2, 3.3
    # errors 0, 0.1, -0.1, 0 in units, so 0.1 / 1.1 = 0.0909 LSB
    assert behaviour.inl_endpoint(SMALL)[0] == pytest.approx(0.1 / 1.1)


def test_small_array_dnl():
    # Steps 1.2, 0.9, 1.2 over 1.1: 1.0909, 0.8182, 1.0909, so the worst is 0.1818 LSB
    assert behaviour.dnl(SMALL)[0] == pytest.approx(0.2 / 1.1)


def test_endpoint_inl_takes_the_offset_out():
    shifted = SMALL + 5.0
    assert behaviour.inl_endpoint(shifted)[0] == pytest.approx(0.1 / 1.1)
    assert behaviour.dnl(shifted)[0] == pytest.approx(0.2 / 1.1)


# WORST CODE IN EITHER PLACE

def test_through_zero_worst_first_and_last():
    worst_first = [0.4, 1.1, 2.0, 3.0]
    worst_last = [0.0, 1.1, 2.0, 3.4]
    assert behaviour.inl_through_zero(rows(worst_first, worst_last)) == pytest.approx([0.4, 0.4])


def test_through_zero_takes_magnitude():
    assert behaviour.inl_through_zero(rows([0.0, 0.7, 2.1, 3.0]))[0] == pytest.approx(0.3)


def test_endpoint_worst_early_and_late():
    # Endpoints 0 and 4, so the LSB is 1. Errors 0.3 then 0.1, and -0.1 then -0.3.
    worst_early = [0.0, 1.3, 2.1, 3.0, 4.0]
    worst_late = [0.0, 1.0, 1.9, 2.7, 4.0]
    assert behaviour.inl_endpoint(rows(worst_early, worst_late)) == pytest.approx([0.3, 0.3])


def test_dnl_worst_step_first_and_last():
    # Steps 1.4, 0.7, 0.9 and 0.9, 0.7, 1.4 against an LSB of 1
    worst_first = [0.0, 1.4, 2.1, 3.0]
    worst_last = [0.0, 0.9, 1.6, 3.0]
    assert behaviour.dnl(rows(worst_first, worst_last)) == pytest.approx([0.4, 0.4])


def test_error_at_full_scale_both_signs():
    assert behaviour.error_at_full_scale(rows([0.0, 1.0, 2.0, 2.8], [0.0, 1.0, 2.0, 3.2])) == pytest.approx([0.2, 0.2])


# YIELD LIMIT

def test_yield_counts_the_limit_in():
    assert behaviour.yield_of([0.2, 0.5, 0.5, 0.1], 0.5) == 1.0


def test_yield_counts_just_past_the_limit_out():
    assert behaviour.yield_of([0.2, 0.5 + 1e-9, 0.5, 0.1], 0.5) == 0.75


def test_yield_order_does_not_matter():
    assert behaviour.yield_of([0.7, 0.1], 0.5) == behaviour.yield_of([0.1, 0.7], 0.5) == 0.5


# GARBLED INPUT

@pytest.mark.parametrize("errors", [[], [0.1, math.nan], [math.inf, 0.1]])
def test_yield_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        behaviour.yield_of(errors, 0.5)


def test_nan_output_fails_the_yield():
    garbled = rows([0.0, math.nan, 2.0, 3.0])
    for judge in (behaviour.inl_through_zero, behaviour.inl_endpoint, behaviour.dnl):
        with pytest.raises(ValueError):
            behaviour.yield_of(judge(garbled), 0.5)


def test_dead_array_fails_the_yield():
    # Every output equal leaves no LSB to divide by
    dead = rows([1.0, 1.0, 1.0, 1.0])
    with np.errstate(divide="ignore", invalid="ignore"):
        for judge in (behaviour.inl_endpoint, behaviour.dnl):
            with pytest.raises(ValueError):
                behaviour.yield_of(judge(dead), 0.5)


def test_empty_transfer_fails():
    empty = np.empty((1, 0))
    for judge in (behaviour.inl_through_zero, behaviour.inl_endpoint, behaviour.dnl, behaviour.error_at_full_scale):
        with pytest.raises((ValueError, IndexError)):
            judge(empty)


def test_falling_transfer_is_not_read_as_linear():
    # SMALL with its sign flipped has the same 0.0909 LSB of INL. An error would do as well.
    try:
        worst = behaviour.inl_endpoint(-SMALL)
    except ValueError:
        return
    assert worst[0] == pytest.approx(0.1 / 1.1)
