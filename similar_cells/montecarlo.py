import statistics
from pathlib import Path

from . import spice
from .kit import SizingError

DIODE_UNITS = 64


def unit_deck(kit, corner, seed, w_um, l_um, current_a, drain_v):
    """One unit device with mismatch, its gate on a mismatch-free diode of 64 units fed with 64 I_u."""
    setting = spice.CORNERS[corner]
    return "\n".join([
        f"* unit device at {corner}, seed {seed}",
        spice.header(kit, setting["process"], setting["temp"], mismatch=True, seed=seed),
        f"iref 0 gate {DIODE_UNITS * current_a:.6e}",
        f"xdiode gate gate 0 0 sg13_hv_nmos w={w_um}u l={l_um}u m={DIODE_UNITS} mm_ok=0",
        f"vdrain drain 0 {drain_v}",
        f"xunit drain gate 0 0 sg13_hv_nmos w={w_um}u l={l_um}u",
        ".control", "op", "let i_unit = -i(vdrain)", "print i_unit", ".endc", ".end", ""])


def unit_samples(kit, corner, w_um, l_um, current_a, drain_v, folder, seeds=range(1, 61)):
    """I_u of one unit device at each seed."""
    currents = []
    for seed in seeds:
        found = spice.run(kit, unit_deck(kit, corner, seed, w_um, l_um, current_a, drain_v), Path(folder, corner), f"seed{seed}")
        if "i_unit" not in found:
            raise SizingError(f"the unit run at {corner}, seed {seed} printed no i_unit")
        currents.append(found["i_unit"])
    return currents


def spread(currents):
    """Sample sigma over mean."""
    if len(currents) < 2:
        raise SizingError("a spread needs two samples or more")
    mean = statistics.fmean(currents)
    if mean <= 0:
        raise SizingError("the mean current is not positive")
    return statistics.stdev(currents) / mean
