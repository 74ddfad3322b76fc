"""INL, DNL, full-scale and analog current of the extracted dac8 from one DC sweep over a few codes."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from similar_cells import floorplan, linearity, spice  # noqa: E402
from similar_cells.kit import SizingError  # noqa: E402
from similar_cells.toml_text import read  # noqa: E402

TARGET = ROOT / "design/dac8.target.toml"
SIZES = ROOT / "build/netlists/sizes.spice"
CELL = "dac8"
PORTS = ["D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "CLK", "IOUTP", "IOUTN", "IREF", "VDDA", "VDDD", "VSS"]
CODES = [0, 3, 4, 127, 128, 252, 255]
POINTS = [code for code in CODES for _ in range(2)]  # each code held for two points of the sweep
LINE_CODES = (128, 255)   # each cell's line runs through its currents at these codes
NMOS = "sg13_hv_nmos"
SIDES = ("ioutp", "ioutn")
TAIL = re.compile(r"(x[bu]\d+)_tail(?:__\S+)?", re.IGNORECASE)
OUTPUT = re.compile(r"(ioutp|ioutn)(?:__\S+)?", re.IGNORECASE)
DIODE_DRAIN = re.compile(r"xbias_dsrc(?:__\S+)?", re.IGNORECASE)   # between the IREF diode and its cascodes
GATE_LINE = re.compile(r"iref(?:__\S+)?", re.IGNORECASE)           # VBIAS is the port IREF in dac8
GROUND = re.compile(r"vss(?:__\S+)?", re.IGNORECASE)
DIODE_DEVICES = 4   # unit devices of the IREF diode, which carries 4 I_u
SWEEP = "static_sweep.txt"  # written by the deck with wrdata
MEASURED = "dac8_measured.spice"  # the extracted netlist with an ammeter at each finger's drain
LINEARITY = "linearity.csv"   # the loop's INL and DNL at every code, for the datasheet's plot
PROBES = ["v(INDEX)", "v(CODE)", "v(IOUTP)", "v(IOUTN)", "v(LOAD)", "i(vpin)", "i(vdigital)"]
KCL_TOLERANCE_LSB = 0.1     # the switch fingers of a side against that side's load current
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BadRun(Exception):
    pass


# INPUTS

def read_settings(target_path, sizes_path):
    try:
        target = read(target_path, {"converter": ["unary_bits", "binary_bits", "full_scale_ma"],
                                    "output": ["load_ohm"], "devices": ["kit"]}, "see design/dac8.target.toml")
    except SizingError as error:
        raise BadRun(str(error)) from None
    return {"unary_bits": target["converter"]["unary_bits"], "binary_bits": target["converter"]["binary_bits"],
            "full_scale_ma": target["converter"]["full_scale_ma"], "load_ohm": target["output"]["load_ohm"],
            "kit": target["devices"]["kit"], "i_u": read_unit_current(sizes_path)}


def read_unit_current(path):
    """I_u in A from the .param i_u line of the sizes netlist."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"sizes netlist {path} can't be read: {error}; run make netlists") from None
    found = re.findall(r"(?im)^\.param\s+i_u\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BadRun(f"{path} does not hold one .param i_u line")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", found[0].lower())
    if not match:
        raise BadRun(f"i_u = {found[0]} in {path} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not (math.isfinite(value) and value > 0):
        raise BadRun(f"i_u = {found[0]} in {path} is not a positive current")
    return value


# NETLIST

def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped, as (first, last, words)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BadRun(f"line {number} continues nothing")
            lines[-1][1] = number
            lines[-1][2].extend(stripped[1:].split())
        else:
            lines.append([number, number, stripped.split()])
    return lines


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"netlist {path} can't be read: {error}") from None


def read_netlist(path):
    """Ports of the flat dac8 and its kit devices as (name, nets, model), in the netlist's order."""
    ports, devices, inside = None, [], False
    for number, _, words in logical_lines(read_text(path)):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise BadRun(f"{path} line {number} opens a subcircuit inside {CELL}, but the netlist must be flat")
            if len(words) > 1 and words[1].lower() == CELL:
                if ports is not None:
                    raise BadRun(f"{path} defines {CELL} twice")
                ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            # Extraction writes every device with its sizes, so a line without them was cut short
            first = next((k for k, word in enumerate(words) if "=" in word), len(words))
            plain, parameters = words[:first], words[first:]
            if len(plain) < 3 or not parameters or any("=" not in word for word in parameters):
                raise BadRun(f"{path} line {number} is not a device with nets, a model and sizes: {' '.join(words)}")
            name, nets, model = plain[0], plain[1:-1], plain[-1]
            if model.lower() == NMOS and len(nets) != 4:
                raise BadRun(f"{path} line {number} gives {NMOS} {name} {len(nets)} nets, not 4")
            devices.append((name, nets, model))

    if ports is None:
        raise BadRun(f"{path} holds no subcircuit {CELL}")
    if inside:
        raise BadRun(f"{path} never closes the subcircuit {CELL}")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BadRun(f"{CELL} in {path} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports, devices


def pick_switches(devices, unary_bits, binary_bits):
    """Switch fingers of every cell on each side, {cell: {side: [(device, order)]}}.

    A finger is a device whose two diffusion terminals are a cell's tail and an output, either of them a
    piece of the net. Magic lists source and drain of a symmetric device in no fixed order, so both
    orders count, and order records which terminal came first.
    """
    cells = floorplan.cells(unary_bits, binary_bits)
    known = {name for name, _, _ in cells}
    found = {name: {side: [] for side in SIDES} for name in known}
    for name, nets, model in devices:
        if model.lower() != NMOS:
            continue
        drain, source = nets[0], nets[2]
        for tail_net, output_net, order in ((source, drain, "output first"), (drain, source, "tail first")):
            tail, output = TAIL.fullmatch(tail_net), OUTPUT.fullmatch(output_net)
            if tail and output:
                cell = tail.group(1).lower()
                if cell not in known:
                    raise BadRun(f"{name} switches the tail of {cell}, which the converter does not have")
                found[cell][output.group(1).lower()].append((name, order))

    # n units, n fingers a side
    wrong = []
    for cell, units, _ in cells:
        counts = {side: len(found[cell][side]) for side in SIDES}
        if sum(counts.values()) != 2 * units or any(count != units for count in counts.values()):
            wrong.append(f"{cell} has {counts['ioutp']} + {counts['ioutn']} fingers, not {units} + {units}")
    if wrong:
        raise BadRun("switch fingers between tails and outputs: " + "; ".join(wrong))
    return found


def fingers(switches):
    return [device for cell in switches.values() for side in SIDES for device, _ in cell[side]]


def pick_reference(devices):
    """Nets of the IREF diode's sources, one for each of its devices.

    A device of the diode has its gate on IREF and one diffusion terminal on xbias_dsrc, either of them a
    piece, in either order, and its other diffusion terminal must be a piece of VSS. The line VSSREF of the
    bias block is a piece of VSS in dac8.
    """
    found = []
    for name, nets, model in devices:
        if model.lower() != NMOS or not GATE_LINE.fullmatch(nets[1]):
            continue
        for near, far in ((nets[0], nets[2]), (nets[2], nets[0])):
            if DIODE_DRAIN.fullmatch(near):
                if not GROUND.fullmatch(far):
                    raise BadRun(f"{name} of the IREF diode has its source on {far}, not on a piece of VSS")
                found.append(far)
                break
    if len(found) != DIODE_DEVICES:
        raise BadRun(f"the netlist has {len(found)} devices of the IREF diode (gate on IREF, a diffusion terminal "
                     f"on xbias_dsrc), not {DIODE_DEVICES}")
    return found


def node_vector(net):
    """Voltage of a net inside the converter instance xdut, or None for the port VSS, which the deck grounds."""
    return None if net.upper() == "VSS" else f"v(xdut.{net.lower()})"


def reference_vectors(nets):
    return sorted({node_vector(net) for net in nets} - {None})


# AMMETERS

def ammeter(device):
    return f"vfinger_{device.lower()}"


def vector(device):
    """Current into the drain of a finger of the converter instance xdut, through its ammeter."""
    return f"i(v.xdut.{ammeter(device)})"


def measured_netlist(path, switches):
    """The extracted netlist with a 0 V source between each finger's drain and the net it was on, and
    each coupling capacitor split into one to ground from each of its nets.

    The kit model's ids output need not equal the device's terminal current at the solution. In a
    schematic-level ff sweep the four fingers of xu1 read 31.04 uA at code 4 while its load carried
    29.48 uA, so the bench reads each finger's terminal current instead. A capacitor is open at DC, but a coupling capacitor still
    puts entries off the diagonal, and with them the solver spent 47 s reordering where it spent 2.5 s
    without them, in the first 354 iterations at code 0. Grounded capacitors keep the wiring's charge
    for ngspice's transient operating point, its last way through a code change.
    """
    text = read_text(path)
    raw = text.splitlines()
    picked = {device.lower() for device in fingers(switches)}
    replaced, inside, found = {}, False, set()
    for first, last, words in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
        elif keyword == ".ends" and inside:
            sources = [f"{ammeter(device)} {drain} {ammeter(device)}_drain 0" for device, drain in sorted(found)]
            replaced[first, first] = sources + [raw[first - 1]]
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise BadRun(f"{path} line {first} is not a capacitor between two nets: {' '.join(words)}")
            name, one, other, value = words
            replaced[first, last] = [f"{name}a {one} 0 {value}", f"{name}b {other} 0 {value}"]
        elif inside and keyword in picked:
            drain = words[1]
            replaced[first, last] = [" ".join([words[0], f"{ammeter(keyword)}_drain"] + words[2:])]
            found.add((keyword, drain))
    if len(found) != len(picked):
        raise BadRun(f"{path} lost {len(picked) - len(found)} fingers between reading and measuring")

    lines, number = [], 1
    for (first, last), new in sorted(replaced.items()):
        lines += raw[number - 1:first - 1] + new
        number = last + 1
    return "\n".join(lines + raw[number - 1:]) + "\n"


# DECK


def wrapped(words, first, width=100):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def deck(header, netlist, ports, switches, settings, reference=()):
    nets = {port.upper(): ("0" if port.upper() == "VSS" else port.upper()) for port in ports}

    def table(levels):
        return ", ".join(f"{index}, {level}" for index, level in enumerate(levels))

    saved = PROBES + [vector(device) for device in fingers(switches)] + reference_vectors(reference)
    lines = [
        f"dac8 static sweep over codes {' '.join(map(str, CODES))}, written by benches/static.py",
        f".include {header}",
        f".include {netlist}",
        "",
        "* CODE SOURCE",
        "* One dc sweep of vindex steps the code and its bits through the listed codes, each for two points.",
        "* Each bit follows the index source itself. With bits rounded by floor() from the code node the ss",
        "* sweep had not finished after 18 minutes, against 77 s this way.",
        "vindex INDEX 0 0",
        f"bcode CODE 0 v = pwl(v(INDEX), {table(POINTS)})",
        *(f"bbit{k} D{k} 0 v = {{vdd}}*pwl(v(INDEX), {table([(code >> k) & 1 for code in POINTS])})"
          for k in range(7, -1, -1)),
        "",
        "* SUPPLIES",
        "* Every latch is transparent while CLK is low.",
        "vanalog ANALOG 0 {vdd}",
        "vpin ANALOG VDDA 0",
        "* VDDD is read at its own source. With a 0 V source between the supply and the pin, the schematic",
        "* sweeps at ff and of four of nine tt samples ran for over 40 minutes. Without it the ff sweep took",
        "* 96 s and that of sample 2 took 141 s.",
        "vdigital VDDD 0 {vdd}",
        "vclk CLK 0 0",
        "",
        "* FIXTURES",
        "* The loads hang on a supply of their own at the VDDA voltage, so the VDDA pin's source carries only",
        "* what the chip draws from the pin.",
        "vload LOAD 0 {vdd}",
        f"rloadp LOAD IOUTP {settings['load_ohm']}",
        f"rloadn LOAD IOUTN {settings['load_ohm']}",
        f"iref 0 IREF {4 * settings['i_u']!r}",
        "",
        *wrapped([nets[port.upper()] for port in ports] + [CELL], "xdut"),
        "",
        "* SOLVER",
        "* KLU and a 1 TOhm shunt from every node, as the plan's specification sets them for this sweep.",
        ".option klu rshunt=1e12",
        *wrapped(saved, ".save"),
        "",
        ".control",
        "set num_threads=1",
        f"dc vindex 0 {len(POINTS) - 1} 1",
        "set wr_vecnames",
        "set wr_singlescale",
        *wrapped(saved, f"wrdata {SWEEP}"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SWEEP

def read_sweep(path, devices, reference=()):
    """One row per code of the sweep, each {column: value}, after checking the codes and the columns."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BadRun(f"sweep results {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"sweep results {path} can't be read: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise BadRun(f"{path} is empty")

    # Header
    header = [word.lower() for word in lines[0][1]]
    needed = [probe.lower() for probe in PROBES] + [vector(device) for device in devices] + \
        reference_vectors(reference)
    missing = [name for name in needed if name not in header]
    if missing:
        raise BadRun(f"{path} has no column {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    if len(set(header)) != len(header):
        raise BadRun(f"{path} repeats a column")

    # Codes
    rows = []
    for number, words in lines[1:]:
        try:
            if len(words) != len(header):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise BadRun(f"{path} line {number} is not {len(header)} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BadRun(f"{path} line {number} has a value that is not a finite number")
        rows.append(dict(zip(header, values)))
    if len(rows) != len(POINTS):
        raise BadRun(f"{path} holds {len(rows)} sweep points, not {len(POINTS)}")
    codes = [row["v(code)"] for row in rows]
    if any(abs(code - wanted) > 1e-6 for code, wanted in zip(codes, POINTS)):
        raise BadRun(f"{path} holds the codes {' '.join(f'{code:g}' for code in codes)}, "
                     f"not {' '.join(map(str, POINTS))}")

    # Where ngspice reaches a code by its transient operating point, the first point of the code need not
    # be the DC solution. In one schematic sample the fingers on IOUTN carried 1.13 uA more than the load
    # there. The second point starts from the first, so the bench reads that one.
    return {code: row for code, row in zip(POINTS[1::2], rows[1::2])}


# FIGURES

def output_currents(row, load_ohm):
    return ((row["v(load)"] - row["v(ioutp)"]) / load_ohm, (row["v(load)"] - row["v(ioutn)"]) / load_ohm)


def finger_current(row, device, order):
    """Current from the output into the tail through one finger, signed by which terminal is the drain."""
    return row[vector(device)] if order == "output first" else -row[vector(device)]


def side_currents(row, switches):
    """Sum of the fingers' currents of each cell on each side at one code."""
    return {cell: {side: sum(finger_current(row, device, order) for device, order in fingers[side])
                   for side in SIDES}
            for cell, fingers in switches.items()}


def check_fingers(sweep, switches, settings):
    """The fingers of a side carry that side's load current at every code."""
    tolerance = KCL_TOLERANCE_LSB * settings["i_u"]
    for code, row in sweep.items():
        cells = side_currents(row, switches)
        for side, load in zip(SIDES, output_currents(row, settings["load_ohm"])):
            fingers = sum(cell[side] for cell in cells.values())
            if abs(fingers - load) > tolerance:
                raise BadRun(f"at code {code} the switch fingers on {side.upper()} carry {1e6 * fingers:.4f} uA "
                             f"but its load {1e6 * load:.4f} uA")


def full_scale(sweep, load_ohm, target_ma):
    """IOUTP + IOUTN in mA at the listed code farthest from the target, the first of equal ones."""
    totals = [1e3 * sum(output_currents(row, load_ohm)) for row in sweep.values()]
    return max(totals, key=lambda total: abs(total - target_ma))


def analog_current(sweep, load_ohm, i_ref):
    """VDDA pin current plus both output currents plus IREF in mA, the largest over the listed codes."""
    return max(1e3 * (row["i(vpin)"] + sum(output_currents(row, load_ohm)) + i_ref) for row in sweep.values())


def cell_points(sweep, switches, settings):
    """The loop's two points of each cell: the voltage of the side it is on, and its current there."""
    on = linearity.switched_on(settings["unary_bits"], settings["binary_bits"])
    names = linearity.cell_names(settings["unary_bits"], settings["binary_bits"])
    points = {name: [] for name in names}
    for code in LINE_CODES:
        row = sweep[code]
        cells = side_currents(row, switches)
        for k, name in enumerate(names):
            side = "ioutp" if on[code, k] else "ioutn"
            current = cells[name][side]
            if current <= 0:
                raise BadRun(f"{name} carries {current:g} A on {side.upper()} at code {code}, where it is on")
            points[name].append((row[f"v({side})"], current))
    return points


def carry_agreement(sweep, result, load_ohm):
    """Largest difference in LSB between the transistor level and the loop: steps 3 to 4 and 127 to 128, INL at 128."""
    outputs = {code: output_currents(row, load_ohm)[0] for code, row in sweep.items()}
    lsb = (outputs[255] - outputs[0]) / 255
    if not lsb > 0:
        raise BadRun(f"IOUTP falls from code 0 to code 255 ({1e3 * outputs[0]:g} to {1e3 * outputs[255]:g} mA)")
    differences = [(outputs[4] - outputs[3]) / lsb - 1 - result.dnl[3],
                   (outputs[128] - outputs[127]) / lsb - 1 - result.dnl[127],
                   (outputs[128] - outputs[0]) / lsb - 128 - result.inl[128]]
    return max(abs(difference) for difference in differences)


def reference_ground(row, reference):
    """Voltage in mV of the IREF diode's source farthest from the VSS pin, with its sign."""
    volts = [0.0 if node_vector(net) is None else row[node_vector(net)] for net in reference]
    return 1e3 * max(volts, key=abs)


def digital_current(sweep):
    """VDDD pin current in mA, the largest over the listed codes."""
    return max(-1e3 * row["i(vdigital)"] for row in sweep.values())  # a source's current flows into its + node


def figures(sweep, switches, settings, vdda, reference):
    """The printed figures, and the loop's result."""
    check_fingers(sweep, switches, settings)
    points = cell_points(sweep, switches, settings)
    try:
        result = linearity.loop(points, vdda, settings["load_ohm"], settings["unary_bits"], settings["binary_bits"])
    except ValueError as error:
        raise BadRun(str(error)) from None
    full_scale_ma = full_scale(sweep, settings["load_ohm"], settings["full_scale_ma"])
    return {"inl_lsb": result.inl_lsb, "inl_code": result.inl_code, "dnl_lsb": result.dnl_lsb,
            "dnl_code": result.dnl_code, "full_scale_ma": full_scale_ma,
            "full_scale_error_pct": 100 * abs(full_scale_ma / settings["full_scale_ma"] - 1),
            "reference_ground_mv": reference_ground(sweep[255], reference),
            "analog_ma": analog_current(sweep, settings["load_ohm"], 4 * settings["i_u"]),
            "digital_ma": digital_current(sweep),
            "carry_agreement_lsb": carry_agreement(sweep, result, settings["load_ohm"])}, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target", default=TARGET, type=Path)
    parser.add_argument("--sizes", default=SIZES, type=Path)
    args = parser.parse_args(argv)
    try:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BadRun(f"{', '.join(missing)} not set; signoff runs this bench")
        run, header, netlist = (Path(os.environ[name]).resolve() for name in names[:3])
        try:
            vdda = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise BadRun(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} is not a number") from None
        settings = read_settings(args.target, args.sizes)

        # Fingers, deck and sweep
        ports, devices = read_netlist(netlist)
        switches = pick_switches(devices, settings["unary_bits"], settings["binary_bits"])
        reference = pick_reference(devices)
        (run / MEASURED).write_text(measured_netlist(netlist, switches))
        text = deck(header, run / MEASURED, ports, switches, settings, reference)
        (run / SWEEP).unlink(missing_ok=True)  # a sweep left from an earlier run must not stand in for this one
        try:
            spice.run(settings["kit"], text, run, "static")
        except SizingError as error:
            raise BadRun(str(error)) from None
        sweep = read_sweep(run / SWEEP, fingers(switches), reference)
        found, result = figures(sweep, switches, settings, vdda, reference)
        linearity.write_table(run / LINEARITY, result)
    except BadRun as error:
        print(f"static: error: {error}", file=sys.stderr)
        return 1
    return spice.print_figures("static", found)


if __name__ == "__main__":
    sys.exit(main())
