"""Hdl21 generators of the thermometer decoders, the local gate and the dummy decoder of the 8-bit DAC."""

import sys
from decimal import Decimal
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosHvParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

sys.dont_write_bytecode = True  # keep generators/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

GENERATOR = "generators/decoder.py"

LN, LP = "0.45", "0.4"  # kit minimum lengths of sg13_hv_nmos and sg13_hv_pmos
SUPPLIES = ["VDDD", "VSS"]

# SIZES
# Widths in um of the reference inverter of each stage. A gate scales each stack of k devices by k, so that
# its weakest pull-up and pull-down match that inverter.
FIRST_STAGE = ("0.6", "1.2")      # decoder gates of the three input bits
ROW_BUFFER = ("2", "4")           # 16 local-gate inputs and the row wire
COLUMN_BUFFER = ("1.5", "3")      # 9 local-gate inputs and the column wire
LOCAL = ("0.5", "1")              # local gate, 63 copies in the switch array
DUMMY_BUFFER = ("0.6", "1.2")     # one local-gate input


def um(text, factor=1) -> h.Prefixed:
    return h.Prefixed(number=Decimal(text) * factor, prefix=µ)


# CELL BUILDER
class Cell:
    """A module of static CMOS gates, each written as columns of a PMOS and an NMOS on one gate net.

    The devices are added in column order, left to right, which layout/decoder.py follows.
    """

    def __init__(self, name, inputs, outputs):
        self.module = h.Module(name=name)
        self.nets = {}
        for port in inputs:
            self.nets[port] = self.module.add(h.Input(name=port))
        for port in outputs:
            self.nets[port] = self.module.add(h.Output(name=port))
        for port in SUPPLIES:
            self.nets[port] = self.module.add(h.Inout(name=port))

    def node(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def mos(self, name, primitive, drain, gate, source, width):
        bulk, length = ("VSS", LN) if primitive is HV_NMOS else ("VDDD", LP)
        params = IhpMosHvParams(w=width, l=um(length))
        device = primitive(params)(d=self.node(drain), g=self.node(gate), s=self.node(source), b=self.node(bulk))
        self.module.add(device, name=name)

    def column(self, name, gate, pmos, nmos):
        """pmos and nmos are (source, drain, width) of the two devices on gate."""
        self.mos(f"m{name}p", HV_PMOS, pmos[1], gate, pmos[0], pmos[2])
        self.mos(f"m{name}n", HV_NMOS, nmos[1], gate, nmos[0], nmos[2])


# GATES
def inverter(cell, name, a, y, size):
    wn, wp = size
    cell.column(name, a, ("VDDD", y, um(wp)), ("VSS", y, um(wn)))


def nand(cell, name, inputs, y, size):
    # NMOS in series from VSS to y, PMOS in parallel
    wn, wp = size
    k = len(inputs)
    chain = ["VSS"] + [f"{name}_{i}" for i in range(1, k)] + [y]
    for i, a in enumerate(inputs):
        cell.column(f"{name}_{a.lower()}", a, ("VDDD", y, um(wp)), (chain[i], chain[i + 1], um(wn, k)))


def nor(cell, name, inputs, y, size):
    # PMOS in series from VDDD to y, NMOS in parallel
    wn, wp = size
    k = len(inputs)
    chain = ["VDDD"] + [f"{name}_{i}" for i in range(1, k)] + [y]
    for i, a in enumerate(inputs):
        cell.column(f"{name}_{a.lower()}", a, (chain[i], chain[i + 1], um(wp, k)), ("VSS", y, um(wn)))


def aoi21(cell, name, a, b, c, y, size):
    """y = not (a or (b and c)), in the columns b, c, a."""
    wn, wp = size
    stack, high = f"{name}_n", f"{name}_p"
    cell.column(f"{name}_b", b, ("VDDD", high, um(wp, 2)), ("VSS", stack, um(wn, 2)))
    cell.column(f"{name}_c", c, ("VDDD", high, um(wp, 2)), (stack, y, um(wn, 2)))
    cell.column(f"{name}_a", a, (high, y, um(wp, 2)), ("VSS", y, um(wn)))


def oai21(cell, name, a, b, c, y, size):
    """y = not (a and (b or c)), in the columns b, c, a."""
    wn, wp = size
    stack, low = f"{name}_p", f"{name}_n"
    cell.column(f"{name}_b", b, ("VDDD", stack, um(wp, 2)), ("VSS", low, um(wn, 2)))
    cell.column(f"{name}_c", c, (stack, y, um(wp, 2)), ("VSS", low, um(wn, 2)))
    cell.column(f"{name}_a", a, ("VDDD", y, um(wp)), (low, y, um(wn, 2)))


# CELLS
def thermometer(name, line, buffer):
    """3 bits A2 (MSB), A1 and A0 to 7 lines: line k is high when the value is at least k.

    Each line is one gate of the bits, which gives its complement bark, and an inverter beside it that drives
    the line, so every line is two gates deep.
    """
    lines = [f"{line}{k}" for k in range(1, 8)]
    cell = Cell(name, ["A2", "A1", "A0"], lines)

    nor(cell, "line1", ["A2", "A1", "A0"], "bar1", FIRST_STAGE)  # A2 or A1 or A0
    inverter(cell, "buffer1", "bar1", lines[0], buffer)
    nor(cell, "line2", ["A2", "A1"], "bar2", FIRST_STAGE)  # A2 or A1
    inverter(cell, "buffer2", "bar2", lines[1], buffer)
    aoi21(cell, "line3", "A2", "A1", "A0", "bar3", FIRST_STAGE)  # A2 or (A1 and A0)
    inverter(cell, "buffer3", "bar3", lines[2], buffer)
    inverter(cell, "line4", "A2", "bar4", FIRST_STAGE)  # A2
    inverter(cell, "buffer4", "bar4", lines[3], buffer)
    oai21(cell, "line5", "A2", "A1", "A0", "bar5", FIRST_STAGE)  # A2 and (A1 or A0)
    inverter(cell, "buffer5", "bar5", lines[4], buffer)
    nand(cell, "line6", ["A2", "A1"], "bar6", FIRST_STAGE)  # A2 and A1
    inverter(cell, "buffer6", "bar6", lines[5], buffer)
    nand(cell, "line7", ["A2", "A1", "A0"], "bar7", FIRST_STAGE)  # A2 and A1 and A0
    inverter(cell, "buffer7", "bar7", lines[6], buffer)
    return cell.module


def local_gate():
    """ON = ROW_NEXT or (ROW and COLUMN), an AOI21 and an inverter."""
    cell = Cell("local_gate", ["ROW", "ROW_NEXT", "COLUMN"], ["ON"])
    aoi21(cell, "gate", "ROW_NEXT", "ROW", "COLUMN", "off", LOCAL)
    inverter(cell, "output", "off", "ON", LOCAL)
    return cell.module


def dummy_decoder():
    """D0 and D1 to ON0 and ON1 through four gates, as deep as a decoder line and a local gate.

    Each bit passes a NAND2 with one input tied high, as the decoder's line6, an inverter in place of the line
    buffer, an AOI21 with ROW_NEXT tied low and ROW tied high, as the local gate, and its output inverter.
    """
    cell = Cell("dummy_decoder", ["D0", "D1"], ["ON0", "ON1"])
    for bit in (0, 1):
        nand(cell, f"line{bit}", [f"D{bit}", "VDDD"], f"bar{bit}", FIRST_STAGE)
        inverter(cell, f"buffer{bit}", f"bar{bit}", f"line{bit}", DUMMY_BUFFER)
        aoi21(cell, f"gate{bit}", "VSS", "VDDD", f"line{bit}", f"off{bit}", LOCAL)
        inverter(cell, f"output{bit}", f"off{bit}", f"ON{bit}", LOCAL)
    return cell.module


CELLS = {
    "row_decoder": lambda: thermometer("row_decoder", "ROW", ROW_BUFFER),
    "column_decoder": lambda: thermometer("column_decoder", "COLUMN", COLUMN_BUFFER),
    "local_gate": local_gate,
    "dummy_decoder": dummy_decoder,
}


# NETLISTS
def files() -> dict:
    return {name: common.spice(build(), GENERATOR) for name, build in CELLS.items()}


def main(argv=None) -> int:
    return common.command("decoder", __doc__.splitlines()[0], files, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
