"""Write the source_array schematic from a sizes file: the 8 x 8 source tiles and their ring of dummies."""

import sys
from pathlib import Path

import hdl21 as h
from ihp_hdl21 import IhpMosHvParams
from ihp_hdl21.primitives import HV_NMOS

sys.dont_write_bytecode = True  # keep generators/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from current_cell import um  # noqa: E402

GENERATOR = "generators/source_array.py"
SIZES_KEYS = [("unit", "w_um"), ("unit", "l_um"), ("cascode", "w_um"), ("cascode", "l_um"), ("floorplan", "side")]
UNITS = 4  # unit pieces in a tile


# CELLS OF THE ARRAY
def cells(side: int) -> list[tuple[str, int]]:
    """Every cell as (name, units) in the order of the tail ports: xb0, xb1, xu1 .. xu63 for side 8."""
    return [("xb0", 1), ("xb1", 2)] + [(f"xu{k}", UNITS) for k in range(1, side * side)]


def ring(side: int) -> list[tuple[int, int]]:
    """Physical (row, column) of each dummy tile around the grid, from the bottom row up, left to right."""
    edge = (-1, side)
    return [(row, column) for row in range(-1, side + 1) for column in range(-1, side + 1)
            if row in edge or column in edge]


# HDL21 MODULES
def modules(sizes: dict) -> h.Module:
    unit, cascode = sizes["unit"], sizes["cascode"]
    source_size = IhpMosHvParams(w=um(unit["w_um"]), l=um(unit["l_um"]))
    cascode_size = IhpMosHvParams(w=um(cascode["w_um"]), l=um(cascode["l_um"]))

    def pieces(n: int, dummy: bool):
        # each unit its own device, as in cell_4u, so that the layout's pieces match one to one
        name = f"{'dummy' if dummy else 'source'}_{n}u"
        module = h.Module(name=name)
        vss = module.add(h.Port(name="VSS"))
        if dummy:
            tail = vbias = vcas = vss
        else:
            tail = module.add(h.Port(name="tail"))
            vbias = module.add(h.Port(name="VBIAS"))
            vcas = module.add(h.Port(name="VCAS"))
        for k in range(n):
            suffix = "" if n == 1 else str(k)
            src = vss if dummy else module.add(h.Signal(name="src" + suffix))
            module.add(HV_NMOS(source_size)(d=src, g=vbias, s=vss, b=vss), name="msrc" + suffix)
            module.add(HV_NMOS(cascode_size)(d=tail, g=vcas, s=src, b=vss), name="mcas" + suffix)
        return module

    # array
    side = sizes["floorplan"]["side"]
    array = h.Module(name="source_array")
    tails = {name: array.add(h.Port(name=f"{name}_tail")) for name, _ in cells(side)}
    lines = {name: array.add(h.Port(name=name)) for name in ("VBIAS", "VCAS", "VSS")}
    sources = {n: pieces(n, dummy=False) for n in (1, 2, UNITS)}
    for name, n in cells(side):
        # The netlister writes an instance b0 as xb0, the cell's name.
        array.add(sources[n](tail=tails[name], **lines), name=name[1:])

    # dummies, every terminal on VSS
    vss = lines["VSS"]
    array.add(pieces(1, dummy=True)(VSS=vss), name="dummy")
    tile = pieces(UNITS, dummy=True)
    for k, _ in enumerate(ring(side), start=1):
        array.add(tile(VSS=vss), name=f"ring{k}")
    return array


def files(sizes: dict, source: str) -> dict:
    side = sizes["floorplan"]["side"]
    if isinstance(side, bool) or not isinstance(side, int) or side < 2:
        raise common.BadInput(f"[floorplan] side = {side!r} is not a whole number of tiles")
    return {"source_array": common.spice(modules(sizes), GENERATOR, source)}


# COMMAND
def main(argv=None) -> int:
    return common.command("source_array", __doc__.splitlines()[0], files, SIZES_KEYS, argv)


if __name__ == "__main__":
    sys.exit(main())
