import math
import time
from pathlib import Path

from . import spice
from .kit import DEVICES, SizingError, read_mismatch
from .toml_text import dump, read

SWEEP_WIDTH_UM = 2.0
SWEEP_VDS_V = 1.0            # near the unit source's drain voltage
SWEEP_STEP_V = 0.005
LENGTHS_UM = {"sg13_hv_nmos": [0.45, 0.6, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0],
              "sg13_hv_pmos": [0.4, 0.6, 1.0, 2.0, 4.0, 6.0, 10.0]}
BODY_VSB_V = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5]
BODY_LENGTH_UM = 0.45
# Drain current per square: 0.01 to 50 uA for nmos, 0.01 to 20 uA for the weaker pmos
DENSITY_UA = {"sg13_hv_nmos": [round(10 ** (k / 10), 6) for k in range(-20, 18)],
              "sg13_hv_pmos": [round(10 ** (k / 10), 6) for k in range(-20, 14)]}


# SWEEP DECKS

def sweep_deck(kit, device, corner, lengths, vsb=0.0):
    """A DC sweep of V_GS at fixed V_DS for one device at several lengths, one drain source each."""
    sign = 1 if DEVICES[device] == "nmos" else -1
    setting = spice.CORNERS[corner]
    lines = [f"* {device} at {corner}", spice.header(kit, setting["process"], setting["temp"])]
    lines.append(f"vg g 0 0")
    lines.append(f"vb b 0 {-sign * vsb}")
    for k, length in enumerate(lengths):
        lines.append(f"vd{k} d{k} 0 {sign * SWEEP_VDS_V}")
        lines.append(f"x{k} d{k} g 0 b {device} w={SWEEP_WIDTH_UM}u l={length}u")
    currents = " ".join(f"i(vd{k})" for k in range(len(lengths)))
    lines += [".control", f"dc vg 0 {sign * 3.3} {sign * SWEEP_STEP_V}", f"wrdata sweep.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, count):
    """V_GS magnitude and drain current magnitude per length from a wrdata file."""
    rows = spice.table(path)
    if any(len(row) != 2 * count for row in rows):
        raise SizingError(f"{path}: expected {2 * count} columns")
    gate = [abs(row[0]) for row in rows]
    currents = [[abs(row[2 * k + 1]) for row in rows] for k in range(count)]
    return gate, currents


# EXTRACTION

def threshold(gate, current):
    """Extrapolated V_T and beta from the steepest tangent of sqrt(I_D) against V_GS."""
    root = [math.sqrt(value) for value in current]
    best = None
    for k in range(2, len(gate) - 2):
        slope = (root[k + 2] - root[k - 2]) / (gate[k + 2] - gate[k - 2])
        if best is None or slope > best[0]:
            best = (slope, k)
    if best is None or best[0] <= 0:
        raise SizingError("the sweep has no rising drain current")
    slope, k = best
    vt = gate[k] - root[k] / slope
    beta = 2 * slope ** 2      # I_D = beta / 2 (V_GS - V_T)^2
    return vt, beta


def gm_over_id(gate, current, targets):
    """gm/ID at each target drain current, by central differences on the sweep."""
    points = []
    for k in range(1, len(gate) - 1):
        if current[k] > 0:
            gm = (current[k + 1] - current[k - 1]) / (gate[k + 1] - gate[k - 1])
            points.append((math.log(current[k]), gm / current[k]))
    result = []
    for target in targets:
        x = math.log(target)
        if not points[0][0] <= x <= points[-1][0]:
            raise SizingError(f"the sweep does not reach {target:.3g} A")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= x <= x1:
                result.append(y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else y0)
                break
    return result


# COMMAND

def characterise(kit, folder):
    """Run every sweep and gather the process data."""
    data = {"kit": kit, "sweep_width_um": SWEEP_WIDTH_UM, "sweep_vds_v": SWEEP_VDS_V,
            "mismatch": {}, "corner": {}, "device": {}, "body": {}}
    for device in DEVICES:
        coefficients = read_mismatch(kit, device)
        data["mismatch"][device] = {"a_vt_mv_um": coefficients.a_vt_mv_um, "a_beta_pct_um": coefficients.a_beta_pct_um,
                                    "sigma_w_nm": coefficients.sigma_w_nm, "sigma_l_nm": coefficients.sigma_l_nm}
    for corner, setting in spice.CORNERS.items():
        data["corner"][corner] = {"process": setting["process"], "vdd_v": setting["vdd"], "temp_c": setting["temp"]}

    for device, lengths in LENGTHS_UM.items():
        data["device"][device] = {"l_um": lengths, "density_ua": DENSITY_UA[device]}
        for corner in spice.CORNERS:
            place = Path(folder, device, corner)
            spice.run(kit, sweep_deck(kit, device, corner, lengths), place)
            gate, currents = read_sweep(place / "sweep.txt", len(lengths))
            vt, kp, table = [], [], []
            for length, current in zip(lengths, currents):
                threshold_v, beta = threshold(gate, current)
                squares = SWEEP_WIDTH_UM / length
                vt.append(round(threshold_v, 5))
                kp.append(round(beta / squares * 1e6, 4))
                table.append([round(value, 4) for value in gm_over_id(gate, current, [d * 1e-6 * squares for d in DENSITY_UA[device]])])
            data["device"][device][corner] = {"vt_v": vt, "kp_ua_v2": kp, "gm_id": table}

    # Body effect at the cascode and switch length
    device = "sg13_hv_nmos"
    data["body"][device] = {"l_um": BODY_LENGTH_UM, "vsb_v": BODY_VSB_V}
    for corner in spice.CORNERS:
        vt = []
        for vsb in BODY_VSB_V:
            place = Path(folder, device, f"{corner}_vsb{vsb:g}")
            spice.run(kit, sweep_deck(kit, device, corner, [BODY_LENGTH_UM], vsb), place)
            gate, currents = read_sweep(place / "sweep.txt", 1)
            vt.append(round(threshold(gate, currents[0])[0], 5))
        data["body"][device][corner] = {"vt_v": vt}
    return data


def write(kit, output, folder):
    started = time.perf_counter()
    data = characterise(kit, folder)
    text = "# Generated by `similar-cells process` from the kit's mismatch library and ngspice sweeps. Do not edit.\n\n" + dump(data)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return time.perf_counter() - started


def load(path):
    return read(path, {"kit": [], "mismatch": [], "device": [], "body": []}, "run similar-cells process")
