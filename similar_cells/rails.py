from pathlib import Path

from . import drive
from .kit import SizingError

FREQUENCY_HZ = 200e6
FOLLOWER_BIAS_FACTOR = 4     # follower bias over the average switching current of the worst code pattern
RAIL_SAG_V = 0.025           # half of the plan's 50 mV, for the droop of one edge on the decoupling
LEAST_DECOUPLING_PF = 10.0   # the plan's least decoupling of each rail


def slice_charges(sizes, units, folder):
    """Charge that one switching of the slice of n units draws from VSWH and returns to VSWL, in fC, with its own latch and driver."""
    latch, driver = (sizes[name] for name in drive.tables(units))
    found = drive.slice_edges(sizes, latch, driver, units, Path(folder, "rails"))
    return found["charge_high_fc"], found["charge_low_fc"]


def size_rails(sizes, cells, folder):
    """Charge of the worst step (every cell switching), its average current at 200 MHz, follower bias and decoupling.

    cells maps the units of a cell to how many such cells the converter has, e.g. {4: 63, 2: 1, 1: 1}.
    """
    if not cells or any(count < 1 for count in cells.values()):
        raise SizingError(f"the converter's cells {cells} hold no slice to switch")
    charges = {units: slice_charges(sizes, units, folder) for units in sorted(cells)}
    for units, (high, low) in charges.items():
        if min(high, low) <= 0:
            raise SizingError(f"the slice of {units} units moves no charge on its rails; its edge run is wrong")

    step_high = sum(count * charges[units][0] for units, count in cells.items()) * 1e-15
    step_low = sum(count * charges[units][1] for units, count in cells.items()) * 1e-15
    worst = max(step_high, step_low)
    average = worst * FREQUENCY_HZ
    decoupling_pf = round(max(LEAST_DECOUPLING_PF, worst / RAIL_SAG_V * 1e12), 2)
    found = {}
    for units, (high, low) in charges.items():
        found[f"charge_high_{units}u_fc"] = high
        found[f"charge_low_{units}u_fc"] = low
    return found | {
        "step_charge_high_pc": round(step_high * 1e12, 4),
        "step_charge_low_pc": round(step_low * 1e12, 4),
        "average_current_ua": round(average * 1e6, 2),
        "follower_bias_ua": round(FOLLOWER_BIAS_FACTOR * average * 1e6, 1),
        "decoupling_pf": decoupling_pf,
        # the step of each rail if the decoupling alone supplies the edge's charge
        "step_high_mv": round(step_high / (decoupling_pf * 1e-12) * 1e3, 2),
        "step_low_mv": round(step_low / (decoupling_pf * 1e-12) * 1e3, 2),
    }
