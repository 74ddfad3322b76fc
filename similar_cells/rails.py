from pathlib import Path

from . import spice
from .kit import SizingError

FREQUENCY_HZ = 200e6
FOLLOWER_BIAS_FACTOR = 4     # follower bias over the average switching current of the worst code pattern
RAIL_SAG_V = 0.025           # half of the plan's 50 mV, for the droop of one edge on the decoupling
LEAST_DECOUPLING_PF = 10.0   # the plan's least decoupling of each rail
EDGE_NS = 0.5                # window after the input edge over which the charge is taken


def edge_deck(kit, sizes, fingers):
    """One driver of the cell's size turning n switch fingers on, then off, at tt."""
    driver, switch, bias = sizes["driver"], sizes["switch"], sizes["bias"]
    setting = spice.CORNERS["tt"]
    lines = [f"* driver edge with {fingers} switch fingers", spice.header(kit, setting["process"], setting["temp"]),
             f"vswh vswh 0 {bias['vswh_v']}", f"vswl vswl 0 {bias['vswl_v']}", f"vddd vddd 0 {setting['vdd']}",
             f"vtail tail 0 {bias['tail_v']}", f"vout out 0 {setting['vdd'] - 0.5}",
             f"vin in 0 pulse({setting['vdd']} 0 1n 50p 50p 2.45n 5n)",
             f"xdp gate in vswh vddd sg13_hv_pmos w={driver['wp_um']}u l={driver['lp_um']}u",
             f"xdn gate in vswl 0 sg13_hv_nmos w={driver['wn_um']}u l={driver['ln_um']}u"]
    for k in range(fingers):
        lines.append(f"xsw{k} out gate tail 0 sg13_hv_nmos w={switch['w_um']}u l={switch['l_um']}u")
    lines += [".control", "tran 2p 6n",
              f"meas tran charge_high integ i(vswh) from=1n to={1 + EDGE_NS}n",
              f"meas tran charge_low integ i(vswl) from=3.5n to={3.5 + EDGE_NS}n",
              ".endc", ".end", ""]
    return "\n".join(lines)


def edge_charge(kit, sizes, fingers, folder):
    """Charge drawn from VSWH as the gates rise, and returned to VSWL as they fall, in coulombs."""
    found = spice.run(kit, edge_deck(kit, sizes, fingers), Path(folder), f"edge_{fingers}")
    for name in ("charge_high", "charge_low"):
        if name not in found:
            raise SizingError(f"the edge run with {fingers} fingers printed no {name}")
    # ngspice counts source current from plus to minus through the source, so a drawn charge reads negative
    return -found["charge_high"], found["charge_low"]


def size_rails(sizes, cells, folder):
    """Charge of the worst step (every cell switching), its average current at 200 MHz, follower bias and decoupling.

    cells maps the units of a cell to how many such cells the converter has, e.g. {4: 63, 2: 1, 1: 1}.
    """
    kit = sizes["target"]["kit"]
    one_high, one_low = edge_charge(kit, sizes, 1, folder)
    four_high, four_low = edge_charge(kit, sizes, 4, folder)

    # Linear in the fingers: a driver's own charge plus one finger's for each unit
    finger_high, finger_low = (four_high - one_high) / 3, (four_low - one_low) / 3
    driver_high, driver_low = one_high - finger_high, one_low - finger_low
    if min(finger_high, finger_low) <= 0:
        raise SizingError("a switch finger draws no charge from its rails; the edge runs are wrong")

    step_high = sum(count * (driver_high + units * finger_high) for units, count in cells.items())
    step_low = sum(count * (driver_low + units * finger_low) for units, count in cells.items())
    worst = max(step_high, step_low)
    average = worst * FREQUENCY_HZ
    return {
        "finger_charge_high_fc": round(finger_high * 1e15, 3),
        "finger_charge_low_fc": round(finger_low * 1e15, 3),
        "driver_charge_high_fc": round(driver_high * 1e15, 3),
        "driver_charge_low_fc": round(driver_low * 1e15, 3),
        "step_charge_high_pc": round(step_high * 1e12, 4),
        "step_charge_low_pc": round(step_low * 1e12, 4),
        "average_current_ua": round(average * 1e6, 2),
        "follower_bias_ua": round(FOLLOWER_BIAS_FACTOR * average * 1e6, 1),
        "decoupling_pf": round(max(LEAST_DECOUPLING_PF, worst / RAIL_SAG_V * 1e12), 2),
    }
