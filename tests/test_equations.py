import math

import pytest

from similar_cells import equations as eq

# The kit's single-device coefficients for sg13_hv_nmos
A_VT = 7.0     # mV um
A_BETA = 0.5   # % um


# SPREAD OF ONE DEVICE

def test_threshold_spread_eq8():
    # 7 mV um / sqrt(12 um2) = 7 / 3.4641 = 2.0207 mV
    assert eq.threshold_spread(A_VT, 12.0) == pytest.approx(2.0207e-3, rel=1e-4)


def test_beta_spread_eq9_area_alone():
    # 0.5 % um / sqrt(12 um2) = 0.14434 %
    assert eq.beta_spread(A_BETA, 12.0) == pytest.approx(1.4434e-3, rel=1e-4)


def test_beta_spread_eq9_with_edges():
    # W = 3 um, L = 4 um, sigma_W = 3 nm, sigma_L = 6 nm
    # (0.005)^2 / 12 = 2.0833e-6, (0.003 / 3)^2 = 1.0e-6, (0.006 / 4)^2 = 2.25e-6
    # sqrt(5.3333e-6) = 2.3094e-3; W and L swapped would give sqrt(6.6458e-6) = 2.5780e-3
    spread = eq.beta_spread(A_BETA, 12.0, w_um=3.0, l_um=4.0, sigma_w_nm=3.0, sigma_l_nm=6.0)
    assert spread == pytest.approx(2.3094e-3, rel=1e-4)


def test_current_spread_eq7_square_law():
    # sigma_beta = 0.1 %, sigma_VT = 2 mV, overdrive 0.5 V
    # sqrt(1e-6 + 4 (2e-3)^2 / 0.25) = sqrt(1e-6 + 6.4e-5) = 8.0623e-3
    # the two spreads swapped would give sqrt(4e-6 + 1.6e-5) = 4.4721e-3
    assert eq.current_spread(1e-3, 2e-3, 0.5) == pytest.approx(8.0623e-3, rel=1e-4)


def test_current_spread_eq7_gm_id():
    # gm/ID = 10 / V: sqrt(1e-6 + (10 * 2e-3)^2) = sqrt(4.01e-4) = 2.0025e-2
    assert eq.current_spread_gm_id(1e-3, 2e-3, 10.0) == pytest.approx(2.0025e-2, rel=1e-4)


def test_gm_id_form_meets_square_law_at_two_over_overdrive():
    assert eq.current_spread_gm_id(1e-3, 2e-3, 2 / 0.5) == pytest.approx(eq.current_spread(1e-3, 2e-3, 0.5), rel=1e-12)


# MINIMUM AREA

def test_minimum_area_eq10_square_law():
    # Pair coefficients are sqrt(2) times the kit's, and equation 10 halves their squares again:
    # (2 (0.005)^2 + 4 * 2 (0.007)^2 / 0.5^2) / (2 * 0.01^2) = (5e-5 + 1.568e-3) / 2e-4 = 8.09 um2
    assert eq.minimum_area(A_VT, A_BETA, 0.5, 0.01) == pytest.approx(8.09, rel=1e-6)


def test_minimum_area_eq10_gm_id():
    # gm/ID = 10 / V: (2 (0.005)^2 + 2 (10 * 0.007)^2) / (2 * 0.01^2) = (5e-5 + 9.8e-3) / 2e-4 = 49.25 um2
    assert eq.minimum_area_gm_id(A_VT, A_BETA, 10.0, 0.01) == pytest.approx(49.25, rel=1e-6)


def test_pair_factor_is_applied_once_square_law():
    # A device of exactly the minimum area must show exactly the target spread by equation 7.
    # The factor applied twice would give 0.707 of the target, and left out 1.414 of it.
    area = eq.minimum_area(A_VT, A_BETA, 0.5, 0.01)
    spread = eq.current_spread(eq.beta_spread(A_BETA, area), eq.threshold_spread(A_VT, area), 0.5)
    assert spread == pytest.approx(0.01, rel=1e-9)


def test_pair_factor_is_applied_once_gm_id():
    area = eq.minimum_area_gm_id(A_VT, A_BETA, 10.0, 0.008)
    spread = eq.current_spread_gm_id(eq.beta_spread(A_BETA, area), eq.threshold_spread(A_VT, area), 10.0)
    assert spread == pytest.approx(0.008, rel=1e-9)


def test_pair_factor_value():
    assert eq.PELGROM_PAIR_FACTOR == pytest.approx(1.41421, rel=1e-5)


# INL YIELD

def test_normal_quantile():
    # Phi^-1((1 + 0.9973) / 2) = Phi^-1(0.99865) = 3.00
    assert eq.normal_quantile(0.9973) == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("value", [0.0, 1.0, -0.5, 1.5])
def test_normal_quantile_refuses_yield_outside_zero_to_one(value):
    with pytest.raises(ValueError):
        eq.normal_quantile(value)


def test_unit_spread_bound_eq11_published():
    # 0.5 LSB / (3 sqrt(2^8)) = 0.5 / (3 * 16) = 1.0417 %
    assert eq.unit_spread_bound(8, 0.9973) == pytest.approx(0.010417, rel=1e-4)


def test_unit_spread_bound_eq11_scales_with_inl_and_bits():
    # 1 LSB at 10 bits: 1 / (3 * 32) = 1.0417 % as well
    assert eq.unit_spread_bound(10, 0.9973, inl_lsb=1.0) == pytest.approx(0.010417, rel=1e-4)


def test_bridge_quantile():
    assert eq.bridge_quantile(0.9973) == pytest.approx(1.82, abs=0.005)


def test_bridge_tail_at_quantile():
    # 2 (exp(-2 a^2) - exp(-8 a^2) + ...) at a = 1.8176 is 2 * 1.35e-3 = 0.27 %
    assert eq.bridge_tail(eq.bridge_quantile(0.9973)) == pytest.approx(0.0027, rel=1e-6)
    assert eq.bridge_tail(1.0) == pytest.approx(2 * (math.exp(-2) - math.exp(-8) + math.exp(-18)), rel=1e-9)


@pytest.mark.parametrize("value", [0.0, 1.0])
def test_bridge_quantile_refuses_yield_outside_zero_to_one(value):
    with pytest.raises(ValueError):
        eq.bridge_quantile(value)


def test_unit_spread_bound_eq11_endpoint():
    # 0.5 / (1.8176 * 16) = 1.7193 %
    assert eq.unit_spread_bound_endpoint(8, 0.9973) == pytest.approx(0.017193, rel=1e-4)


# SIZE OF THE SOURCE

def test_aspect_ratio_eq12():
    # 2 * 10 uA / (100 uA/V2 * 0.5^2) = 0.8; current and kp swapped would give 80
    assert eq.aspect_ratio(10e-6, 100e-6, 0.5) == pytest.approx(0.8, rel=1e-12)


def test_width_and_length_eq13():
    # WL = 12 um2, W/L = 0.75: W = sqrt(9) = 3 um, L = sqrt(16) = 4 um
    w_um, l_um = eq.width_and_length(12.0, 0.75)
    assert (w_um, l_um) == (pytest.approx(3.0, rel=1e-12), pytest.approx(4.0, rel=1e-12))


def test_impedance_inl_at_specification():
    # 250 Ohm * 256^2 / (4 * 5 MOhm) = 16.384e6 / 20e6 = 0.8192 LSB
    assert eq.impedance_inl(250, 8, 5e6) == pytest.approx(0.8192, rel=1e-9)


def test_impedance_inl_at_design_target():
    # 16.384e6 / (4 * 16 MOhm) = 0.256 LSB
    assert eq.impedance_inl(250, 8, 16e6) == pytest.approx(0.256, rel=1e-9)
