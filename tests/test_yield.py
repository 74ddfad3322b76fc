import pytest

from similar_cells import behaviour
from similar_cells import equations as eq

BITS, UNARY_BITS, BINARY_BITS = 8, 6, 2
TARGET_YIELD = 0.9973
INL_LIMIT = 0.5
ARRAYS = 10_000
SEED = 1
UNITS = sum(behaviour.cell_weights(UNARY_BITS, BINARY_BITS))   # 255


def outputs_at(sigma):
    units = behaviour.draw_units(ARRAYS, UNITS, sigma, SEED)
    return behaviour.transfer(units, UNARY_BITS, BINARY_BITS)


@pytest.fixture(scope="module")
def published():
    return outputs_at(eq.unit_spread_bound(BITS, TARGET_YIELD, INL_LIMIT))


@pytest.fixture(scope="module")
def endpoint():
    return outputs_at(eq.unit_spread_bound_endpoint(BITS, TARGET_YIELD, INL_LIMIT))


def test_array_has_255_units():
    assert UNITS == 255


# The binomial sigma of a yield near 99.73 % over 10,000 arrays is 0.05 %, so 0.2 % is four of them.

def test_published_form_against_full_scale_error(published):
    achieved = behaviour.yield_of(behaviour.error_at_full_scale(published), INL_LIMIT)
    assert achieved == pytest.approx(TARGET_YIELD, abs=0.002)


def test_endpoint_form_against_endpoint_inl(endpoint):
    achieved = behaviour.yield_of(behaviour.inl_endpoint(endpoint), INL_LIMIT)
    assert achieved == pytest.approx(TARGET_YIELD, abs=0.002)


def test_published_form_against_all_codes_through_zero(published):
    # Loose on purpose. This records that the published bound, judged over all codes against
    # a line through zero, gives about 99.4 %, short of its target. It is not a check of the tool.
    achieved = behaviour.yield_of(behaviour.inl_through_zero(published), INL_LIMIT)
    assert achieved == pytest.approx(0.994, abs=0.003)
