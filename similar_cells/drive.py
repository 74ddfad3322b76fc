import math
from pathlib import Path

from . import spice
from .kit import DEVICES, SizingError, check_ranges, snap

EDGE_TOLERANCE = 0.10    # a larger slice's edges may run this much slower than the unit slice's
CORNER = "tt"
STEP_PS = 5              # edges within 0.2 ps of runs at 1 ps
SLICES = {1: "", 2: "_2u", 4: "_4u"}    # sizes table suffix of each slice

# Latch as generators/current_cell.py draws it: device, type, drain, gate, source
LATCH_DEVICES = [
    ("mckp", "p", "clkb", "clk", "vddd"), ("mckn", "n", "clkb", "clk", "0"),
    ("mdp1", "p", "ip", "d", "vddd"), ("mdp2", "p", "qb", "clk", "ip"),
    ("mdn2", "n", "qb", "clkb", "in"), ("mdn1", "n", "in", "d", "0"),
    ("mqp", "p", "q", "qb", "vddd"), ("mqn", "n", "q", "qb", "0"),
    ("mfp1", "p", "bp", "q", "vddd"), ("mfp2", "p", "qb", "clkb", "bp"),
    ("mfn2", "n", "qb", "clk", "bn"), ("mfn1", "n", "bn", "q", "0"),
]
DRIVER_EDGES = ("gate_rise_ps", "gate_fall_ps")
LATCH_EDGES = ("qb_fall_ps", "q_rise_ps", "qb_rise_ps", "q_fall_ps")


def tables(units):
    """Names of the latch and driver tables of the slice of this many units."""
    if units not in SLICES:
        raise SizingError(f"there is no slice of {units} units; the slices have {', '.join(map(str, SLICES))}")
    return "latch" + SLICES[units], "driver" + SLICES[units]


def scaled(table, multiple):
    """A latch or driver table with both widths times a whole multiple, snapped to the grid."""
    if isinstance(multiple, bool) or not isinstance(multiple, int) or multiple < 1:
        raise SizingError(f"a drive multiple must be a whole number of at least 1, not {multiple!r}")
    return {"wn_um": snap(table["wn_um"] * multiple), "ln_um": table["ln_um"],
            "wp_um": snap(table["wp_um"] * multiple), "lp_um": table["lp_um"]}


# DECKS

def _mos(name, kind, drain, gate, source, width, length):
    device, body = ("sg13_hv_pmos", "vddd") if kind == "p" else ("sg13_hv_nmos", "0")
    return f"x{name} {drain} {gate} {source} {body} {device} w={width}u l={length}u"


def _slice_body(sizes, driver, fingers):
    """Rails, supply, the driver on q and qb, and the switch pairs on a tail sinking the slice's current."""
    setting, bias, switch = spice.CORNERS[CORNER], sizes["bias"], sizes["switch"]
    lines = [spice.header(sizes["target"]["kit"], setting["process"], setting["temp"]),
             f"vswh vswh 0 {bias['vswh_v']}", f"vswl vswl 0 {bias['vswl_v']}", f"vddd vddd 0 {setting['vdd']}",
             f"vout out 0 {setting['vdd'] - 0.5}", f"itail tail 0 {fingers * sizes['unit']['i_ua']}u",
             _mos("mgpp", "p", "gp", "qb", "vswh", driver["wp_um"], driver["lp_um"]),
             _mos("mgpn", "n", "gp", "qb", "vswl", driver["wn_um"], driver["ln_um"]),
             _mos("mgnp", "p", "gn", "q", "vswh", driver["wp_um"], driver["lp_um"]),
             _mos("mgnn", "n", "gn", "q", "vswl", driver["wn_um"], driver["ln_um"])]
    for k in range(fingers):
        lines += [_mos(f"mswp{k}", "n", "out", "gp", "tail", switch["w_um"], switch["l_um"]),
                  _mos(f"mswn{k}", "n", "out", "gn", "tail", switch["w_um"], switch["l_um"])]
    return lines


def _gate_levels(sizes):
    low, high = sizes["bias"]["vswl_v"], sizes["bias"]["vswh_v"]
    return low + 0.1 * (high - low), low + 0.9 * (high - low)


def driver_deck(sizes, driver, fingers):
    """The driver on ideal 50 ps edges of q and qb, gp rising at 1 ns and falling at 3.5 ns."""
    vdd = spice.CORNERS[CORNER]["vdd"]
    ten, ninety = _gate_levels(sizes)
    lines = [f"* driver edges with {fingers} switch pairs", *_slice_body(sizes, driver, fingers),
             f"vqb qb 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)", f"vq q 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)",
             ".control", f"tran {STEP_PS}p 6n",
             f"meas tran gate_rise trig v(qb) val={vdd / 2} fall=1 targ v(gp) val={ninety} rise=1",
             f"meas tran gate_fall trig v(qb) val={vdd / 2} rise=1 targ v(gp) val={ten} fall=1",
             ".endc", ".end", ""]
    return "\n".join(lines)


def slice_deck(sizes, latch, driver, fingers):
    """Latch, driver and switch pairs. CLK falls at 3 ns with D high and at 8 ns with D low."""
    vdd = spice.CORNERS[CORNER]["vdd"]
    lines = [f"* slice edges with {fingers} switch pairs", *_slice_body(sizes, driver, fingers),
             f"vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)", f"vd d 0 pulse(0 {vdd} 0.8n 50p 50p 4.95n 10n)"]
    for name, kind, drain, gate, source in LATCH_DEVICES:
        width, length = (latch["wp_um"], latch["lp_um"]) if kind == "p" else (latch["wn_um"], latch["ln_um"])
        lines.append(_mos(name, kind, drain, gate, source, width, length))
    lines += [".control", f"tran {STEP_PS}p 10.5n",
              f"meas tran qb_fall trig v(clk) val={vdd / 2} fall=1 targ v(qb) val={0.1 * vdd} fall=1",
              f"meas tran q_rise trig v(clk) val={vdd / 2} fall=1 targ v(q) val={0.9 * vdd} rise=1",
              f"meas tran qb_rise trig v(clk) val={vdd / 2} fall=2 targ v(qb) val={0.9 * vdd} rise=1",
              f"meas tran q_fall trig v(clk) val={vdd / 2} fall=2 targ v(q) val={0.1 * vdd} fall=1",
              # each window runs from just before a falling edge of CLK to just before the next rising one
              "meas tran high_set integ i(vswh) from=2.9n to=5n", "meas tran low_set integ i(vswl) from=2.9n to=5n",
              "meas tran high_reset integ i(vswh) from=7.9n to=10n", "meas tran low_reset integ i(vswl) from=7.9n to=10n",
              ".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

def _measured(found, names, what):
    values = {}
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise SizingError(f"the {what} printed no {name}")
        values[name] = value
    return values


def driver_edges(sizes, driver, fingers, folder):
    """Switch gate edges of a driver with n switch pairs, from its input at VDDD / 2 to 90 % of the swing, in ps."""
    name = f"driver_{fingers}_{driver['wp_um']}"
    found = spice.run(sizes["target"]["kit"], driver_deck(sizes, driver, fingers), Path(folder), name)
    values = _measured(found, ("gate_rise", "gate_fall"), f"driver run {name}")
    return {f"{key}_ps": round(value * 1e12, 2) for key, value in values.items()}


def slice_edges(sizes, latch, driver, fingers, folder):
    """Latch output edges from CLK at VDDD / 2 in ps, and the charge that one switching takes from each rail in fC."""
    name = f"slice_{fingers}_{latch['wp_um']}_{driver['wp_um']}"
    found = spice.run(sizes["target"]["kit"], slice_deck(sizes, latch, driver, fingers), Path(folder), name)
    values = _measured(found, ("qb_fall", "q_rise", "qb_rise", "q_fall", "high_set", "low_set", "high_reset", "low_reset"), f"slice run {name}")
    edges = {f"{key}_ps": round(values[key] * 1e12, 2) for key in ("qb_fall", "q_rise", "qb_rise", "q_fall")}

    # ngspice counts source current from plus to minus through the source, so a drawn charge reads negative
    high = max(-values["high_set"], -values["high_reset"])
    low = max(values["low_set"], values["low_reset"])
    if min(high, low) <= 0:
        raise SizingError(f"the slice run {name} moved no charge on its rails")
    return edges | {"charge_high_fc": round(high * 1e15, 3), "charge_low_fc": round(low * 1e15, 3)}


# RULE

def excess(edges, reference, names):
    """How much slower the slowest of the named edges is than the reference's, as a fraction."""
    ratios = []
    for name in names:
        value, base = edges.get(name), reference.get(name)
        if value is None or base is None:
            raise SizingError(f"an edge run has no {name}")
        if not (math.isfinite(value) and math.isfinite(base)) or value <= 0 or base <= 0:
            raise SizingError(f"{name} of {value} against {base} ps can't be compared")
        ratios.append(value / base - 1)
    if not ratios:
        raise SizingError("no edges to compare")
    return max(ratios)


def smallest_multiple(trial, reference, names, tolerance=EDGE_TOLERANCE, most=20):
    """The least whole multiple whose edges, from trial(multiple), lie within tolerance of the reference.

    Returns the multiple, its edges and the excess of every multiple tried. trial raises SizingError for
    a multiple past the model's ranges, which ends the search.
    """
    tried = []
    for multiple in range(1, most + 1):
        edges = trial(multiple)
        slowest = excess(edges, reference, names)
        tried.append(round(100 * slowest, 2))
        if round(slowest, 9) <= tolerance:
            return multiple, edges, tried
    raise SizingError(f"no multiple up to {most} brings the edges within {tolerance:.0%}")


def size_drive(sizes, logic_n, logic_p, folder):
    """Latch and driver tables of every slice, and the [drive] record of the rule and its edges."""
    if logic_n not in DEVICES or logic_p not in DEVICES:
        raise SizingError(f"the logic devices {logic_n} and {logic_p} are not devices the tool knows")
    folder = Path(folder, "drive")
    unit_latch, unit_driver = (sizes[name] for name in tables(1))

    def checked(table):
        check_ranges(logic_n, table["wn_um"], table["ln_um"])
        check_ranges(logic_p, table["wp_um"], table["lp_um"])
        return table

    def ranged(table, multiple, units, role):
        try:
            return checked(scaled(table, multiple))
        except SizingError as error:
            raise SizingError(f"the {role} of the slice of {units} units reaches no edge within {EDGE_TOLERANCE:.0%} "
                              f"of the unit slice's inside the model's ranges ({error})") from None

    checked(unit_latch)
    checked(unit_driver)
    reference_driver = driver_edges(sizes, unit_driver, 1, folder)
    reference_slice = slice_edges(sizes, unit_latch, unit_driver, 1, folder)
    found = {"slice_1u": {"units": 1, "driver_multiple": 1, "latch_multiple": 1, **reference_driver,
                          **{name: reference_slice[name] for name in LATCH_EDGES}}}
    drive_tables = {}
    for units in SLICES:
        if units == 1:
            continue

        # driver first, on ideal edges of q and qb
        multiple, edges, driver_tried = smallest_multiple(
            lambda k: driver_edges(sizes, ranged(unit_driver, k, units, "driver"), units, folder), reference_driver, DRIVER_EDGES)
        driver = scaled(unit_driver, multiple)

        # then the latch, with that driver on its outputs
        latch_multiple, latch_edges, latch_tried = smallest_multiple(
            lambda k: slice_edges(sizes, ranged(unit_latch, k, units, "latch"), driver, units, folder), reference_slice, LATCH_EDGES)
        latch_table, driver_table = tables(units)
        drive_tables[latch_table] = scaled(unit_latch, latch_multiple)
        drive_tables[driver_table] = driver
        found[f"slice_{units}u"] = {"units": units, "driver_multiple": multiple, "latch_multiple": latch_multiple,
                                    **edges, **{name: latch_edges[name] for name in LATCH_EDGES},
                                    "driver_excess_pct": driver_tried, "latch_excess_pct": latch_tried}
    record = {"rule": RULE, "reason": REASON, "tolerance": EDGE_TOLERANCE, "corner": CORNER} | found
    return drive_tables, record


RULE = ("the driver of a slice of n units is the least whole multiple of the unit slice's driver whose switch gate edges "
        "with n switch pairs lie within the tolerance of the unit slice's with one pair, and its latch the least whole "
        "multiple of the unit latch whose output edges with that driver lie within the tolerance of the unit latch's "
        "with the unit driver")
REASON = ("a cell is an n-fold copy of the unit slice, so with the same gate edge on every switch finger the switching "
          "proved on unit_cell holds in every cell; the tolerance allows for the model giving a wide device a little "
          "less drive per micrometre than n narrow ones, which leaves whole multiples a few percent slow")
