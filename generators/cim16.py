"""Hdl21 generator of the compute-in-memory column: cim_row, cim16 and the sizes of its benches."""

import sys
from dataclasses import dataclass
from pathlib import Path

sys.dont_write_bytecode = True  # keep generators/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

GENERATOR = "generators/cim16.py"

ROWS = 16
PORTS = {
    "cim_row": ["CL", "X", "WL", "BL", "BLB", "VG", "VDDA", "VDDD", "VSS"],
    "foot": ["VG", "VSS"],
    "write_driver": ["D", "BL", "BLB", "VDDD", "VSS"],
    "column_mirror": ["IIN", "SENSE", "ICOL", "VDDA", "VSS"],
    "cim16": (["IIN", "CL", "D"] + [f"X{k}" for k in range(1, ROWS + 1)] + [f"WL{k}" for k in range(1, ROWS + 1)]
              + ["VDDA", "VDDD", "VSS"]),
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str     # sg13_hv_nmos, sg13_hv_pmos, rhigh or cap_cmim
    nets: tuple    # d g s b of a transistor, 1 2 bn of rhigh, PLUS MINUS of cap_cmim
    w: float       # um, the total width of all fingers
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple    # in the order of the cell's ports


# SIZES
SIZES_KEYS = (
    [("column", key) for key in ("rows", "mirror_ratio", "code_low", "code_high", "i_u_ua", "i_col_low_ua",
                                 "i_col_high_ua", "cl_below_vdda_v")]
    + [("row_source", "w_um"), ("row_source", "l_um"), ("switch", "w_um"), ("switch", "l_um")]
    + [(table, key) for table in ("row_inverter", "latch", "driver") for key in ("wn_um", "ln_um", "wp_um", "lp_um")]
    + [("access", "w_um"), ("access", "l_um"), ("foot", "series"), ("foot", "parallel")]
    + [("mirror", key) for key in ("w_um", "l_um", "fingers", "input_units", "output_units")]
    + [("cascode", "w_um"), ("cascode", "l_um"), ("cascode", "fingers"), ("replica", "w_um"), ("replica", "l_um")]
    + [("amplifier", f"{part}_{size}") for part in ("follower", "pair", "load") for size in ("w_um", "l_um")]
    + [("bias", key) for key in ("w_um", "l_um", "resistor_w_um", "bias_resistor_l_um", "reference_resistor_l_um")]
    + [("miller", "w_um"), ("miller", "l_um")]
)

COUNTS = [("column", "rows"), ("column", "mirror_ratio"), ("column", "code_low"), ("column", "code_high"),
          ("foot", "series"), ("foot", "parallel"), ("mirror", "fingers"), ("mirror", "input_units"),
          ("mirror", "output_units"), ("cascode", "fingers")]

# devices that the sizes file names, as the generator draws them
MODELS = {("row_source", "device"): "sg13_hv_nmos", ("switch", "device"): "sg13_hv_nmos",
          ("mirror", "device"): "sg13_hv_pmos", ("bias", "resistor"): "rhigh"}

# table, key, .param name and unit suffix, in the order of cim16_sizes.spice
PARAMS = [
    ("column", "i_u_ua", "i_u", "u"),
    ("column", "code_low", "code_low", ""),
    ("column", "code_high", "code_high", ""),
    ("column", "i_col_low_ua", "i_col_low", "u"),
    ("column", "i_col_high_ua", "i_col_high", "u"),
    ("column", "cl_below_vdda_v", "cl_below_vdda", ""),
    ("row_source", "w_um", "w_source", "u"),
    ("row_source", "l_um", "l_source", "u"),
]


def check(sizes: dict, source: str):
    """Fail unless the counts are whole and the sizes describe the column that this generator draws."""
    for (table, key), model in MODELS.items():
        if key not in sizes[table]:
            raise common.BadInput(f"sizes file {source} has no [{table}] {key}")
        if sizes[table][key] != model:
            raise common.BadInput(f"sizes file {source}: [{table}] {key} is {sizes[table][key]!r}, "
                                  f"but the generator draws {model}")
    for table, key in COUNTS:
        value = sizes[table][key]
        if not isinstance(value, int):
            raise common.BadInput(f"sizes file {source}: [{table}] {key} = {value!r} is not an integer")

    column, foot, mirror = sizes["column"], sizes["foot"], sizes["mirror"]
    if column["rows"] != ROWS:
        raise common.BadInput(f"sizes file {source}: [column] rows = {column['rows']}, but cim16 has {ROWS} rows")
    if column["mirror_ratio"] * mirror["output_units"] != mirror["input_units"]:
        raise common.BadInput(f"sizes file {source}: {mirror['input_units']} input units over "
                              f"{mirror['output_units']} output units are not the mirror ratio "
                              f"{column['mirror_ratio']}")

    # A foot of as many levels as strings has the row source's W/L, so that a row copies I_col.
    if foot["series"] != foot["parallel"]:
        raise common.BadInput(f"sizes file {source}: a foot of {foot['series']} in series by {foot['parallel']} "
                              "in parallel does not have the row source's W/L")


# DEVICES
def row_devices(sizes: dict) -> list[Device]:
    source, switch, inverter = sizes["row_source"], sizes["switch"], sizes["row_inverter"]
    latch, access = sizes["latch"], sizes["access"]
    switch_size = (switch["w_um"], switch["l_um"])
    latch_n, latch_p = (latch["wn_um"], latch["ln_um"]), (latch["wp_um"], latch["lp_um"])
    access_size = (access["w_um"], access["l_um"])

    def nmos(name, d, g, s, size):
        return Device(name, "sg13_hv_nmos", (d, g, s, "VSS"), *size)

    def pmos(name, d, g, s, size):
        return Device(name, "sg13_hv_pmos", (d, g, s, "VDDD"), *size)

    return [
        # current path
        nmos("source", "src", "VG", "VSS", (source["w_um"], source["l_um"])),
        nmos("w", "tail", "Q", "src", switch_size),
        nmos("x", "CL", "X", "tail", switch_size),

        # dump path
        # While X is low the row's current flows to VDDA, so the row source's drain holds its voltage
        # and does not kick the gate line VG when X rises.
        nmos("dump", "VDDA", "XB", "tail", switch_size),
        nmos("invn", "XB", "X", "VSS", (inverter["wn_um"], inverter["ln_um"])),
        pmos("invp", "XB", "X", "VDDD", (inverter["wp_um"], inverter["lp_um"])),

        # latch
        pmos("latchpq", "Q", "QB", "VDDD", latch_p),
        nmos("latchnq", "Q", "QB", "VSS", latch_n),
        pmos("latchpqb", "QB", "Q", "VDDD", latch_p),
        nmos("latchnqb", "QB", "Q", "VSS", latch_n),

        # access devices
        nmos("accessq", "BL", "WL", "Q", access_size),
        nmos("accessqb", "BLB", "WL", "QB", access_size),
    ]


def foot_devices(sizes: dict) -> list[Device]:
    source, series, parallel = sizes["row_source"], sizes["foot"]["series"], sizes["foot"]["parallel"]

    # Level 1 is on top, and the devices of a level share its nodes. Each is a device of its own rather
    # than m = parallel, so that each draws its own mismatch.
    nodes = ["VG"] + [f"level{level}" for level in range(1, series)] + ["VSS"]
    return [Device(f"source{level}_{k}", "sg13_hv_nmos", (nodes[level - 1], "VG", nodes[level], "VSS"),
                   source["w_um"], source["l_um"])
            for level in range(1, series + 1) for k in range(1, parallel + 1)]


def driver_devices(sizes: dict) -> list[Device]:
    driver = sizes["driver"]
    n, p = (driver["wn_um"], driver["ln_um"]), (driver["wp_um"], driver["lp_um"])
    return [Device("blbn", "sg13_hv_nmos", ("BLB", "D", "VSS", "VSS"), *n),
            Device("blbp", "sg13_hv_pmos", ("BLB", "D", "VDDD", "VDDD"), *p),
            Device("bln", "sg13_hv_nmos", ("BL", "BLB", "VSS", "VSS"), *n),
            Device("blp", "sg13_hv_pmos", ("BL", "BLB", "VDDD", "VDDD"), *p)]


def mirror_devices(sizes: dict) -> list[Device]:
    """The mirror from IIN to ICOL and the amplifier that holds IIN at VREF.

    SENSE is the gate of the IIN follower. cim16 ties it to IIN, and the loop bench breaks the loop there.
    """
    bias, amplifier, mirror = sizes["bias"], sizes["amplifier"], sizes["mirror"]
    cascode, replica, miller = sizes["cascode"], sizes["replica"], sizes["miller"]
    sink = (bias["w_um"], bias["l_um"])
    follower = (amplifier["follower_w_um"], amplifier["follower_l_um"])
    pair = (amplifier["pair_w_um"], amplifier["pair_l_um"])
    load = (amplifier["load_w_um"], amplifier["load_l_um"])
    unit = (mirror["w_um"], mirror["l_um"], mirror["fingers"])
    devices = []

    def nmos(name, d, g, s, size):
        devices.append(Device(name, "sg13_hv_nmos", (d, g, s, "VSS"), *size))

    def pmos(name, d, g, s, size):
        devices.append(Device(name, "sg13_hv_pmos", (d, g, s, "VDDA"), *size))

    def rhigh(name, top, bottom, length):
        devices.append(Device(name, "rhigh", (top, bottom, "VSS"), bias["resistor_w_um"], length))

    # bias
    rhigh("rbias", "VDDA", "NB", bias["bias_resistor_l_um"])
    nmos("diode", "NB", "NB", "VSS", sink)

    # reference branch
    # VREF sits one bias current in rreference under VDDA, and the replica sets the cascode gate VC one VSG lower.
    rhigh("rreference", "VDDA", "VREF", bias["reference_resistor_l_um"])
    pmos("replica", "VC", "VC", "VREF", (replica["w_um"], replica["l_um"]))
    nmos("replicasink", "VC", "NB", "VSS", sink)

    # followers
    nmos("followerin", "VDDA", "SENSE", "FIN", follower)
    nmos("followerinsink", "FIN", "NB", "VSS", sink)
    nmos("followerref", "VDDA", "VREF", "FREF", follower)
    nmos("followerrefsink", "FREF", "NB", "VSS", sink)

    # amplifier
    # IIN reaches the diode side of the load, so IIN rising raises PG and closes the loop.
    nmos("tail", "TAIL", "NB", "VSS", sink)
    nmos("pairin", "LD", "FIN", "TAIL", pair)
    nmos("pairref", "PG", "FREF", "TAIL", pair)
    pmos("loadin", "LD", "LD", "VDDA", load)
    pmos("loadout", "PG", "LD", "VDDA", load)
    devices.append(Device("miller", "cap_cmim", ("PG", "IIN"), miller["w_um"], miller["l_um"]))

    # mirror units and cascode
    # Each unit is a device of its own rather than m = 16, so that each draws its own mismatch.
    for k in range(1, mirror["input_units"] + 1):
        pmos(f"input{k}", "IIN", "PG", "VDDA", unit)
    for k in range(1, mirror["output_units"] + 1):
        pmos(f"output{k}", "OD", "PG", "VDDA", unit)
    pmos("cascode", "ICOL", "VC", "OD", (cascode["w_um"], cascode["l_um"], cascode["fingers"]))
    return devices


def column_instances() -> list[Instance]:
    instances = [Instance("mirror", "column_mirror", ("IIN", "IIN", "VG", "VDDA", "VSS")),
                 Instance("foot", "foot", ("VG", "VSS")),
                 Instance("driver", "write_driver", ("D", "BL", "BLB", "VDDD", "VSS"))]
    for k in range(1, ROWS + 1):
        nets = ("CL", f"X{k}", f"WL{k}", "BL", "BLB", "VG", "VDDA", "VDDD", "VSS")
        instances.append(Instance(f"row{k}", "cim_row", nets))
    return instances


def parts(sizes: dict) -> dict:
    """Devices and instances of every cell, each cell after those it holds."""
    return {"foot": foot_devices(sizes), "write_driver": driver_devices(sizes), "column_mirror": mirror_devices(sizes),
            "cim_row": row_devices(sizes), "cim16": column_instances()}


# HDL21 MODULES
def module(name: str, cell_parts: list, built: dict):
    """The Hdl21 module of one cell, whose instances call the modules in built."""
    # hdl21 is imported here, so that the sizes checks and device tables load without it
    import hdl21 as h
    from current_cell import um
    from ihp_hdl21 import IhpCapParams, IhpMosHvParams, IhpResParams
    from ihp_hdl21.primitives import CAP_CMIM, HV_NMOS, HV_PMOS, RHIGH

    cell = h.Module(name=name)
    nets = {port: cell.add(h.Port(name=port)) for port in PORTS[name]}

    def node(net):
        if net not in nets:
            nets[net] = cell.add(h.Signal(name=net))
        return nets[net]

    for part in cell_parts:
        if isinstance(part, Instance):
            call = built[part.cell](**{port: node(net) for port, net in zip(PORTS[part.cell], part.nets)})
        elif part.model == "rhigh":
            p, n, b = map(node, part.nets)
            call = RHIGH(IhpResParams(w=um(part.w), l=um(part.l)))(p=p, n=n, b=b)
        elif part.model == "cap_cmim":
            p, n = map(node, part.nets)
            call = CAP_CMIM(IhpCapParams(w=um(part.w), l=um(part.l)))(p=p, n=n)
        else:
            primitive = HV_NMOS if part.model == "sg13_hv_nmos" else HV_PMOS
            d, g, s, b = map(node, part.nets)
            params = IhpMosHvParams(w=um(part.w), l=um(part.l), ng=part.fingers)
            call = primitive(params)(d=d, g=g, s=s, b=b)
        cell.add(call, name=part.name)
    return cell


def modules(sizes: dict) -> dict:
    built = {}
    for name, cell_parts in parts(sizes).items():
        built[name] = module(name, cell_parts, built)
    return built


# NETLISTS
def sizes_netlist(sizes: dict, source: str) -> str:
    from netlists import number  # netlists brings hdl21 with it

    lines = [f"* cim16_sizes: generated by {GENERATOR} from {source}"]
    for table, key, name, suffix in PARAMS:
        lines.append(f".param {name}={number(sizes[table][key], suffix)}")
    return "\n".join(lines) + "\n"


def files(sizes: dict, source: str) -> dict:
    check(sizes, source)
    built = modules(sizes)
    return {"cim_row": common.spice(built["cim_row"], GENERATOR, source),
            "cim16": common.spice(built["cim16"], GENERATOR, source),
            "cim16_sizes": sizes_netlist(sizes, source)}


# COMMAND
def main(argv=None) -> int:
    description = "Write the cim_row and cim16 schematics and the column benches' sizes from a sizes file."
    return common.command("cim16", description, files, SIZES_KEYS, argv)


if __name__ == "__main__":
    sys.exit(main())
