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


# OUTPUT IMPEDANCE AND BIASES

# Made-up small-signal values, each distinct so that a swapped argument changes the result
GM_SWITCH, GMB_SWITCH = 100e-6, 20e-6     # S
GM_CASCODE, GMB_CASCODE = 80e-6, 10e-6    # S
GDS_SWITCH, GDS_CASCODE, GDS_SOURCE = 1e-6, 0.5e-6, 0.2e-6   # S, so r_ds of 1, 2 and 5 MOhm


def test_output_impedance_eq14_published():
    # 100 uS * 80 uS * 1 MOhm * 2 MOhm * 5 MOhm = 8e-9 * 1e19 = 8e10 Ohm
    impedance = eq.output_impedance(GM_SWITCH, GM_CASCODE, 1 / GDS_SWITCH, 1 / GDS_CASCODE, 1 / GDS_SOURCE)
    assert impedance == pytest.approx(8e10, rel=1e-12)


def test_output_impedance_eq14_body():
    # (100 + 20) uS * (80 + 10) uS * 1e19 Ohm3 = 1.08e-8 * 1e19 = 1.08e11 Ohm
    # gmb of the switch swapped with gm of the cascode would give (100 + 80) * (20 + 10) uS2, 5.4e10 Ohm
    impedance = eq.output_impedance_body(GM_SWITCH, GMB_SWITCH, GM_CASCODE, GMB_CASCODE,
                                         1 / GDS_SWITCH, 1 / GDS_CASCODE, 1 / GDS_SOURCE)
    assert impedance == pytest.approx(1.08e11, rel=1e-12)


def test_output_impedance_eq14_body_without_gmb_is_published():
    published = eq.output_impedance(GM_SWITCH, GM_CASCODE, 1e6, 2e6, 5e6)
    assert eq.output_impedance_body(GM_SWITCH, 0.0, GM_CASCODE, 0.0, 1e6, 2e6, 5e6) == pytest.approx(published, rel=1e-12)


# Minimum output voltage, three distinct overdrives and a threshold for each stacked device
OUTPUT_MIN = 2.5                                          # V
OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH = 0.6, 0.15, 0.25   # V
VT_CASCODE, VT_SWITCH = 0.7, 0.8                          # V, at each device's own source voltage


def test_saturation_excess():
    # (2.5 - 0.6 - 0.15 - 0.25) / 3 = 1.5 / 3 = 0.5 V
    excess = eq.saturation_excess(OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    assert excess == pytest.approx(0.5, abs=1e-12)


def test_cascode_gate_eq15():
    # 0.7 + (2.5 + 2 * 0.6 + 2 * 0.15 - 0.25) / 3 = 0.7 + 3.75 / 3 = 1.95 V
    # Cascode and switch overdrives swapped would give 0.7 + 4.05 / 3 = 2.05 V, a factor 1 on dV_CS
    # 0.7 + 3.15 / 3 = 1.75 V, and the division left out 4.45 V
    vcas = eq.cascode_gate(VT_CASCODE, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    assert vcas == pytest.approx(1.95, abs=1e-12)


def test_switch_gate_eq16():
    # 0.8 + (2 * 2.5 + 0.6 + 0.15 + 0.25) / 3 = 0.8 + 6.0 / 3 = 2.8 V
    # A factor 1 on V_omin would give 0.8 + 3.5 / 3 = 1.967 V, and the division left out 6.8 V
    vswh = eq.switch_gate(VT_SWITCH, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    assert vswh == pytest.approx(2.8, abs=1e-12)


def test_gates_eq15_eq16_use_their_own_threshold():
    # Each threshold adds one for one to its own gate and leaves the other gate alone
    low = eq.cascode_gate(VT_CASCODE, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    high = eq.cascode_gate(VT_CASCODE + 0.1, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    assert high - low == pytest.approx(0.1, abs=1e-12)
    low = eq.switch_gate(VT_SWITCH, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    high = eq.switch_gate(VT_SWITCH + 0.1, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    assert high - low == pytest.approx(0.1, abs=1e-12)


def test_node_voltages_of_eq15_eq16_worked():
    # Source drain = 0.6 + 0.5 = 1.1 V, tail = 1.1 + 0.15 + 0.5 = 1.75 V, output = 1.75 + 0.25 + 0.5 = 2.5 V
    # The cascode gate is its source + dV_CAS + V_T = 1.1 + 0.15 + 0.7 = 1.95 V
    # and the switch gate its source + dV_SW + V_T = 1.75 + 0.25 + 0.8 = 2.8 V
    excess = eq.saturation_excess(OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH)
    source_drain = OVERDRIVE_SOURCE + excess
    tail = source_drain + OVERDRIVE_CASCODE + excess
    assert tail + OVERDRIVE_SWITCH + excess == pytest.approx(OUTPUT_MIN, abs=1e-12)
    assert eq.cascode_gate(VT_CASCODE, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH) == \
        pytest.approx(source_drain + OVERDRIVE_CASCODE + VT_CASCODE, abs=1e-12)
    assert eq.switch_gate(VT_SWITCH, OUTPUT_MIN, OVERDRIVE_SOURCE, OVERDRIVE_CASCODE, OVERDRIVE_SWITCH) == \
        pytest.approx(tail + OVERDRIVE_SWITCH + VT_SWITCH, abs=1e-12)


@pytest.mark.parametrize("output_min, source, cascode, switch, vt_cascode, vt_switch", [
    (2.5, 0.6, 0.15, 0.25, 0.7, 0.8),
    (2.5, 0.5801, 0.1537, 0.1539, 0.83, 0.88),
    (3.1, 0.45, 0.3, 0.1, 0.6, 0.9),
])
def test_gates_eq15_eq16_leave_every_device_the_same_excess(output_min, source, cascode, switch, vt_cascode, vt_switch):
    # Each node follows from the gates: a stacked device's source sits at its gate less V_T and its overdrive
    vcas = eq.cascode_gate(vt_cascode, output_min, source, cascode, switch)
    vswh = eq.switch_gate(vt_switch, output_min, source, cascode, switch)
    source_drain = vcas - vt_cascode - cascode
    tail = vswh - vt_switch - switch
    excess = eq.saturation_excess(output_min, source, cascode, switch)
    assert source_drain - source == pytest.approx(excess, abs=1e-12)
    assert tail - source_drain - cascode == pytest.approx(excess, abs=1e-12)
    assert output_min - tail - switch == pytest.approx(excess, abs=1e-12)
