"""Hdl21 generator of the switch array of the 8-bit DAC, the 65 switch slices that steer the source array's tails."""

import sys
from pathlib import Path

import hdl21 as h

sys.dont_write_bytecode = True  # keep generators/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import decoder  # noqa: E402
from current_cell import Devices, steering  # noqa: E402

GENERATOR = "generators/switch_array.py"
TOOLS = "Hdl21, generators/current_cell.py, generators/decoder.py"

SIDE = 8              # logical rows and columns of the unary cells
UNARY_UNITS = 4
LINES = range(1, SIDE)  # ROW1 to ROW7 and COLUMN1 to COLUMN7

SLICE_PORTS = ["tail", "CLK", "IOUTP", "IOUTN", "VSWH", "VSWL", "VDDD", "VSS"]
GATE_PORTS = ["ROW", "ROW_NEXT", "COLUMN"]

SIZES_KEYS = [("switch", "w_um"), ("switch", "l_um")] + [
    (table, key) for table in ("latch", "driver", "latch_2u", "driver_2u", "latch_4u", "driver_4u")
    for key in ("wn_um", "ln_um", "wp_um", "lp_um")]


# CELLS
def tails() -> list[str]:
    return ["xb0_tail", "xb1_tail"] + [f"xu{k}_tail" for k in range(1, SIDE * SIDE)]


def ports() -> list[str]:
    return (tails() + [f"ROW{k}" for k in LINES] + [f"COLUMN{k}" for k in LINES]
            + ["ON0", "ON1", "CLK", "IOUTP", "IOUTN", "VSWH", "VSWL", "VDDD", "VSS"])


def gate_lines(k: int) -> dict:
    """ROW, ROW_NEXT and COLUMN of the local gate of unary cell k, as the decoder note wires them.

    Cell k sits at logical row i and column j, (i, j) = divmod(k - 1, 8). row[0] is VDDD, row[8] and
    column[7] are VSS, and column[j] is the line COLUMN(j + 1).
    """
    i, j = divmod(k - 1, SIDE)
    row = "VDDD" if i == 0 else f"ROW{i}"
    row_next = f"ROW{i + 1}" if i + 1 < SIDE else "VSS"
    column = f"COLUMN{j + 1}" if j + 1 < SIDE else "VSS"
    return {"ROW": row, "ROW_NEXT": row_next, "COLUMN": column}


def binary_slice(n: int, sizes: dict) -> h.Module:
    devices = Devices(f"binary_slice_{n}u", ["D"] + SLICE_PORTS)
    steering(devices, n, sizes)
    return devices.module


def unary_slice(sizes: dict, local_gate: h.Module) -> h.Module:
    devices = Devices("unary_slice", GATE_PORTS + SLICE_PORTS)
    nets = {name: devices.node(name) for name in GATE_PORTS + ["D", "VDDD", "VSS"]}
    gate = local_gate(ROW=nets["ROW"], ROW_NEXT=nets["ROW_NEXT"], COLUMN=nets["COLUMN"], ON=nets["D"],
                      VDDD=nets["VDDD"], VSS=nets["VSS"])
    devices.module.add(gate, name="gate")
    steering(devices, UNARY_UNITS, sizes)
    return devices.module


def switch_array(sizes: dict) -> h.Module:
    module = h.Module(name="switch_array")
    nets = {name: module.add(h.Port(name=name)) for name in ports()}
    shared = {name: nets[name] for name in SLICE_PORTS if name != "tail"}

    # slices of 1 and 2 units, D from the dummy decoder
    for n, bit in ((1, 0), (2, 1)):
        cell = binary_slice(n, sizes)
        module.add(cell(D=nets[f"ON{bit}"], tail=nets[f"xb{bit}_tail"], **shared), name=f"b{bit}")

    # unary slices, Hdl21 writes instance uk as xuk
    cell = unary_slice(sizes, decoder.local_gate())
    for k in range(1, SIDE * SIDE):
        lines = {port: nets[net] for port, net in gate_lines(k).items()}
        module.add(cell(tail=nets[f"xu{k}_tail"], **lines, **shared), name=f"u{k}")
    return module


# NETLISTS
def files(sizes: dict, source: str) -> dict:
    return {"switch_array": common.spice(switch_array(sizes), GENERATOR, source, tools=TOOLS)}


def main(argv=None) -> int:
    return common.command("switch_array", __doc__.splitlines()[0], files, SIZES_KEYS, argv)


if __name__ == "__main__":
    sys.exit(main())
