"""Section 4 of "A 12-Bit 1-Gsample/s Nyquist Current-Steering DAC in 0.35 um CMOS for Wireless Transmitter".

Units: lengths in um, areas in um2, voltages in V, currents in A, spreads as fractions.
"""

import math
from statistics import NormalDist

# Pelgrom's coefficients describe the difference of a matched pair, while the kit's
# describe one device. A pair coefficient is this factor times the single-device one.
PELGROM_PAIR_FACTOR = math.sqrt(2)


# SPREAD OF ONE DEVICE

def threshold_spread(a_vt_mv_um, area_um2):
    """Equation 8: sigma of V_T of one device, in V, from the kit's single-device A_VT."""
    return a_vt_mv_um * 1e-3 / math.sqrt(area_um2)


def beta_spread(a_beta_pct_um, area_um2, w_um=None, l_um=None, sigma_w_nm=0.0, sigma_l_nm=0.0):
    """Equation 9: relative sigma of beta of one device.

    The kit also draws W and L with absolute spreads that do not shrink with area. Where W
    and L are given, their relative spreads are added in quadrature (our adaptation).
    """
    variance = (a_beta_pct_um * 1e-2) ** 2 / area_um2
    if w_um is not None:
        variance += (sigma_w_nm * 1e-3 / w_um) ** 2
    if l_um is not None:
        variance += (sigma_l_nm * 1e-3 / l_um) ** 2
    return math.sqrt(variance)


def current_spread(sigma_beta, sigma_vt, overdrive_v):
    """Equation 7, square-law form: sigma_I / I = sqrt(sigma_beta^2 + 4 sigma_VT^2 / (V_GS - V_T)^2)."""
    return math.sqrt(sigma_beta ** 2 + 4 * sigma_vt ** 2 / overdrive_v ** 2)


def current_spread_gm_id(sigma_beta, sigma_vt, gm_id):
    """Equation 7, gm/ID form: sigma_I / I = sqrt(sigma_beta^2 + (gm/ID)^2 sigma_VT^2).

    In square law gm/ID = 2 / (V_GS - V_T), which gives the published form.
    """
    return math.sqrt(sigma_beta ** 2 + (gm_id * sigma_vt) ** 2)


def minimum_area(a_vt_mv_um, a_beta_pct_um, overdrive_v, sigma_target):
    """Equation 10, square-law form: (WL)_min = (A_beta^2 + 4 A_VT^2 / (V_GS - V_T)^2) / (2 (sigma_I / I)^2).

    The paper's coefficients are pair coefficients, so the kit's are scaled by PELGROM_PAIR_FACTOR here.
    """
    a_vt = PELGROM_PAIR_FACTOR * a_vt_mv_um * 1e-3
    a_beta = PELGROM_PAIR_FACTOR * a_beta_pct_um * 1e-2
    return (a_beta ** 2 + 4 * a_vt ** 2 / overdrive_v ** 2) / (2 * sigma_target ** 2)


def minimum_area_gm_id(a_vt_mv_um, a_beta_pct_um, gm_id, sigma_target):
    """Equation 10, gm/ID form: (WL)_min = (A_beta^2 + (gm/ID)^2 A_VT^2) / (2 (sigma_I / I)^2), pair coefficients."""
    a_vt = PELGROM_PAIR_FACTOR * a_vt_mv_um * 1e-3
    a_beta = PELGROM_PAIR_FACTOR * a_beta_pct_um * 1e-2
    return (a_beta ** 2 + (gm_id * a_vt) ** 2) / (2 * sigma_target ** 2)


# INL YIELD

def normal_quantile(yield_fraction):
    """C = inverse normal of (1 + yield) / 2."""
    if not 0 < yield_fraction < 1:
        raise ValueError(f"a yield lies between 0 and 1, not {yield_fraction}")
    return NormalDist().inv_cdf((1 + yield_fraction) / 2)


def unit_spread_bound(bits, yield_fraction, inl_lsb=0.5):
    """Equation 11 as published: sigma_I / I <= INL / (C sqrt(2^N)).

    It bounds the error at full scale against a line through zero.
    """
    return inl_lsb / (normal_quantile(yield_fraction) * math.sqrt(2 ** bits))


def bridge_tail(a):
    """Probability that the maximum of a Brownian bridge exceeds a: 2 sum (-1)^(k-1) exp(-2 k^2 a^2)."""
    return 2 * sum((-1) ** (k - 1) * math.exp(-2 * k * k * a * a) for k in range(1, 101))


def bridge_quantile(yield_fraction):
    """The a at which the maximum of a Brownian bridge stays below a with the given yield."""
    if not 0 < yield_fraction < 1:
        raise ValueError(f"a yield lies between 0 and 1, not {yield_fraction}")
    low, high = 0.3, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if bridge_tail(middle) > 1 - yield_fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def unit_spread_bound_endpoint(bits, yield_fraction, inl_lsb=0.5):
    """Equation 11, endpoint-fit adaptation: sigma_I / I <= INL / (a sqrt(2^N)), a from bridge_quantile.

    The partial sums of unit errors, less the endpoint line, form a Brownian bridge of
    variance 2^N sigma^2, so the largest INL of the array is a sqrt(2^N) sigma at the yield.
    """
    return inl_lsb / (bridge_quantile(yield_fraction) * math.sqrt(2 ** bits))


# SIZE OF THE SOURCE

def aspect_ratio(current_a, kp_a_v2, overdrive_v):
    """Equation 12: W/L = 2 I / (mu_n C_ox (V_GS - V_T)^2)."""
    return 2 * current_a / (kp_a_v2 * overdrive_v ** 2)


def width_and_length(area_um2, aspect):
    """Equation 13: W = sqrt(WL * W/L) and L = sqrt(WL / (W/L))."""
    return math.sqrt(area_um2 * aspect), math.sqrt(area_um2 / aspect)


def impedance_inl(load_ohm, bits, z_lsb_ohm):
    """Single-ended INL in LSB from finite unit impedance: R_L N^2 / (4 Z_LSB), N the number of levels."""
    return load_ohm * (2 ** bits) ** 2 / (4 * z_lsb_ohm)


# OUTPUT IMPEDANCE AND BIASES

def output_impedance(gm_switch, gm_cascode, rds_switch, rds_cascode, rds_source):
    """Equation 14: R_out = gm_SW gm_CAS r_ds,SW r_ds,CAS r_ds,CS."""
    return gm_switch * gm_cascode * rds_switch * rds_cascode * rds_source


def output_impedance_body(gm_switch, gmb_switch, gm_cascode, gmb_cascode, rds_switch, rds_cascode, rds_source):
    """Equation 14 with each stacked device's body transconductance added to its gm (our adaptation).

    The bodies of the cascode and switch sit at VSS while their sources do not, so gmb adds to gm.
    """
    return (gm_switch + gmb_switch) * (gm_cascode + gmb_cascode) * rds_switch * rds_cascode * rds_source


def cascode_gate(vt_cascode, output_min_v, overdrive_source, overdrive_cascode, overdrive_switch):
    """Equation 15: V_gCAS = V_T + (V_omin + 2 dV_CS + 2 dV_CAS - dV_SW) / 3.

    Each device then has the same drain-source voltage above its overdrive, a third of
    V_omin less the three overdrives. V_T is the cascode's at its own source voltage.
    """
    return vt_cascode + (output_min_v + 2 * overdrive_source + 2 * overdrive_cascode - overdrive_switch) / 3


def switch_gate(vt_switch, output_min_v, overdrive_source, overdrive_cascode, overdrive_switch):
    """Equation 16: V_gSW = V_T + (2 V_omin + dV_CS + dV_CAS + dV_SW) / 3, V_T at the switch's source voltage."""
    return vt_switch + (2 * output_min_v + overdrive_source + overdrive_cascode + overdrive_switch) / 3


def saturation_excess(output_min_v, overdrive_source, overdrive_cascode, overdrive_switch):
    """Drain-source voltage above the overdrive that equations 15 and 16 leave each device."""
    return (output_min_v - overdrive_source - overdrive_cascode - overdrive_switch) / 3
