"""Hdl21 generators of the bias block and the switch-rail decoupling: bias and rail_decap."""

import math
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

sys.dont_write_bytecode = True  # keep generators/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

GENERATOR = "generators/bias.py"

PORTS = {
    "bias": ["IREF", "VBIAS", "VCAS", "VSWH", "VSWL", "VDDA", "VDDD", "VSS", "VSSREF"],
    "bias_direct": ["VBIAS", "VCAS", "VSWH", "VSWL", "VDDA", "VDDD", "VSS", "VSSREF"],
    "rail_decap": ["VSWH", "VSWL", "VSS"],
}

# DESIGN CHOICES
# Widths and lengths in um. A device written (W, L) is one finger, and one marked per I_u is
# widened or narrowed with its current.
LINE = (0.5, 2.0)               # nmos held on by VDDA between the IREF pin and the gate line
CASCODE_STACK_UNITS = 2.5       # current of the VCAS stack in I_u, over a mirror input of I_u
CASCODE_REPLICAS = 5            # diode-connected cascode replicas in the VCAS stack
CASCODE_DIODES = 3              # diode-connected unit devices under them
COLUMN_UNITS = 0.75             # current of each of the four reference columns, in I_u
ANALOG_MIRROR = (1.0, 2.0)      # pmos finger of the VDDA mirror, which carries I_u / 2
DIGITAL_MIRROR = (3.5, 0.5)     # pmos of the VDDD mirror, per I_u
SWITCH_REPLICA_WIDTH = 2        # the VSWH reference's switch replica is this many W_sw wide at L_sw, per I_u
TAIL_REPLICA = (6.0, 2.0)       # pmos diode under the switch replica of the VSWH reference, per I_u
OFF_DIODE = (2.55, 10.0)        # nmos diode of the off-level reference of VSWL, per I_u
HEADROOM_DIODE = (2.0, 1.0)     # pmos diode from VDDD of the headroom reference of VSWH, per I_u
DRIVER_DIODE = (1.9, 0.7)       # nmos diode from VDDD of the driver-limit reference of VSWL, per I_u
FOLLOWER = (10.0, 0.5)          # pmos finger of the followers and their pull-ups
FOLLOWER_FINGERS = 40
GATE_DECAP = (10.0, 5.0)        # nmos finger of the follower gates' decoupling
GATE_DECAP_FINGERS = 10
RAIL_DECAP = (10.0, 5.0)        # nmos finger of rail_decap
RAIL_DECAP_FINGERS = 10         # fingers of one device
# Least gate capacitance per area of sg13_hv_nmos at 1.78 V (VSWL at ss) among tt, ss and ff is
# 4.03 fF/um2. We count on 3.9, and the bias bench measures the decoupling of each rail.
RAIL_DECAP_FF_PER_UM2 = 3.9


@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # nmos or pmos
    d: str
    g: str
    s: str
    b: str
    w: float       # width of one finger, um
    l: float
    fingers: int = 1


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# SIZES
SIZES_KEYS = [("unit", "w_um"), ("unit", "l_um"), ("unit", "i_ua"), ("cascode", "w_um"), ("cascode", "l_um"),
              ("switch", "w_um"), ("switch", "l_um"), ("rails", "follower_bias_ua"), ("rails", "decoupling_pf")]


# DEVICES
def bias_devices(sizes: dict, line: bool = True) -> list[Device]:
    """The bias block's devices, or with line False those of bias_direct, whose VBIAS pin feeds the diode.

    The series nmos mline only keeps IREF and VBIAS apart for LVS of the bias cell, so dac8 leaves it out.
    """
    unit, cascode, switch = sizes["unit"], sizes["cascode"], sizes["switch"]
    unit_size = (unit["w_um"], unit["l_um"])
    cascode_size = (cascode["w_um"], cascode["l_um"])
    devices = []

    def scaled(size, units):
        return (snap(size[0] * units), size[1])

    def nmos(name, d, g, s, size, fingers=1):
        devices.append(Device(name, "nmos", d, g, s, "VSS", size[0], size[1], fingers))

    def pmos(name, d, g, s, b, size, fingers=1):
        devices.append(Device(name, "pmos", d, g, s, b, size[0], size[1], fingers))

    # IREF diode, a copy of the array's source tile with diode-connected sources
    # Its sources return on VSSREF, which carries the diode's current alone, so that the rail followers'
    # return can't lift them above the array's sources (design review R23).
    diode = "IREF" if line else "VBIAS"
    if line:
        nmos("mline", "IREF", "VDDA", "VBIAS", LINE)
    for k in range(4):
        nmos(f"mdsrc{k}", "dsrc", "VBIAS", "VSSREF", unit_size)
        nmos(f"mdcas{k}", diode, "VCAS", "dsrc", cascode_size)

    # VCAS branch on VDDA
    nmos("mcref", "pa", "VBIAS", "VSS", unit_size)
    pmos("mpa", "pa", "pa", "VDDA", "VDDA", ANALOG_MIRROR, 2)
    pmos("mpcas", "VCAS", "pa", "VDDA", "VDDA", ANALOG_MIRROR, round(2 * CASCODE_STACK_UNITS))
    for k in range(CASCODE_REPLICAS):
        nmos(f"mccas{k}", "VCAS", "VCAS", "csrc", cascode_size)
    for k in range(CASCODE_DIODES):
        nmos(f"mcsrc{k}", "csrc", "csrc", "VSS", unit_size)

    # VDDD mirror of the followers and references
    nmos("mbref", "pb", "VBIAS", "VSS", unit_size)
    pmos("mpb", "pb", "pb", "VDDD", "VDDD", DIGITAL_MIRROR)

    # reference of VSWH from equation 16: a switch replica on a tail-like node
    column = COLUMN_UNITS
    pmos("mpeq", "refeq", "pb", "VDDD", "VDDD", scaled(DIGITAL_MIRROR, column))
    replica = (switch["w_um"] * SWITCH_REPLICA_WIDTH, switch["l_um"])
    nmos("mneq", "refeq", "refeq", "eqtail", scaled(replica, column))
    pmos("mpeqtail", "VSS", "VSS", "eqtail", "eqtail", scaled(TAIL_REPLICA, column))

    # reference of VSWH a follower's headroom below VDDD
    pmos("mpcap", "refcap", "refcap", "VDDD", "VDDD", scaled(HEADROOM_DIODE, column))
    nmos("mncap", "refcap", "VBIAS", "VSS", scaled(unit_size, column))

    # reference of VSWL at the driver's limit, with a replica of the follower at its current density
    follower_width = FOLLOWER[0] * FOLLOWER_FINGERS
    replica = (follower_width * unit["i_ua"] / sizes["rails"]["follower_bias_ua"], FOLLOWER[1])
    nmos("mndrv", "VDDD", "VDDD", "tdrv", scaled(DRIVER_DIODE, column))
    pmos("mprep", "refdrv", "refdrv", "tdrv", "tdrv", scaled(replica, column))
    nmos("mndrvs", "refdrv", "VBIAS", "VSS", scaled(unit_size, column))

    # reference of VSWL at the switch's off level
    pmos("mpoff", "refoff", "pb", "VDDD", "VDDD", scaled(DIGITAL_MIRROR, column))
    nmos("mnoff", "refoff", "refoff", "VSS", scaled(OFF_DIODE, column))

    # follower gates' decoupling
    for net in ("refeq", "refcap", "refdrv", "refoff"):
        nmos(f"mg{net[3:]}", "VSS", net, "VSS", GATE_DECAP, GATE_DECAP_FINGERS)

    # followers and pull-ups, the lower of a rail's two references setting the rail
    pull_up = round(sizes["rails"]["follower_bias_ua"] / unit["i_ua"] * DIGITAL_MIRROR[0] / FOLLOWER[0])
    pmos("mpuh", "VSWH", "pb", "VDDD", "VDDD", FOLLOWER, pull_up)
    pmos("mpul", "VSWL", "pb", "VDDD", "VDDD", FOLLOWER, pull_up)
    pmos("mfeq", "VSS", "refeq", "VSWH", "VSWH", FOLLOWER, FOLLOWER_FINGERS)
    pmos("mfcap", "VSS", "refcap", "VSWH", "VSWH", FOLLOWER, FOLLOWER_FINGERS)
    pmos("mfdrv", "VSS", "refdrv", "VSWL", "VSWL", FOLLOWER, FOLLOWER_FINGERS)
    pmos("mfoff", "VSS", "refoff", "VSWL", "VSWL", FOLLOWER, FOLLOWER_FINGERS)
    return devices


def rail_decap_devices(sizes: dict) -> list[Device]:
    finger_pf = RAIL_DECAP_FF_PER_UM2 * RAIL_DECAP[0] * RAIL_DECAP[1] * 1e-3
    count = math.ceil(sizes["rails"]["decoupling_pf"] / (finger_pf * RAIL_DECAP_FINGERS))
    devices = []
    for rail, prefix in (("VSWH", "mdh"), ("VSWL", "mdl")):
        for k in range(count):
            devices.append(Device(f"{prefix}{k}", "nmos", "VSS", rail, "VSS", "VSS", RAIL_DECAP[0], RAIL_DECAP[1],
                                  RAIL_DECAP_FINGERS))
    return devices


# HDL21 MODULES
def um(value):
    import hdl21 as h
    from hdl21.prefix import µ

    return h.Prefixed(number=Decimal(str(value)), prefix=µ)


def module(name: str, devices: list[Device]):
    # hdl21 is imported here, so that the layout scripts can read the device tables under KLayout's Python
    import hdl21 as h
    from ihp_hdl21 import IhpMosHvParams
    from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

    cell = h.Module(name=name)
    nets = {port: cell.add(h.Port(name=port)) for port in PORTS[name]}

    def node(net):
        if net not in nets:
            nets[net] = cell.add(h.Signal(name=net))
        return nets[net]

    for device in devices:
        primitive = HV_NMOS if device.kind == "nmos" else HV_PMOS
        # The kit's PCells take the total width of all fingers, and LVS compares it so.
        params = IhpMosHvParams(w=um(snap(device.w * device.fingers)), l=um(device.l), ng=device.fingers)
        instance = primitive(params)(d=node(device.d), g=node(device.g), s=node(device.s), b=node(device.b))
        cell.add(instance, name=device.name)
    return cell


def files(sizes: dict, source: str) -> dict:
    return {"bias": common.spice(module("bias", bias_devices(sizes)), GENERATOR, source),
            "rail_decap": common.spice(module("rail_decap", rail_decap_devices(sizes)), GENERATOR, source)}


# COMMAND
def main(argv=None) -> int:
    description = "Write the bias and rail_decap schematics from a sizes file."
    return common.command("bias", description, files, SIZES_KEYS, argv)


if __name__ == "__main__":
    sys.exit(main())
