"""Hdl21 generator of dac8, the whole 8-bit converter from the signed-off cells."""

import sys
from pathlib import Path

import hdl21 as h

sys.dont_write_bytecode = True  # keep generators/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias  # noqa: E402
import common  # noqa: E402
import decoder  # noqa: E402
import source_array  # noqa: E402
import switch_array  # noqa: E402

GENERATOR = "generators/dac8.py"
TOOLS = ("Hdl21, generators/source_array.py, generators/switch_array.py, generators/decoder.py, "
         "generators/bias.py")

PORTS = ["D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "CLK", "IOUTP", "IOUTN", "IREF", "VDDA", "VDDD", "VSS"]
ROW_BITS = ("D7", "D6", "D5")       # A2 A1 A0 of the row decoder
COLUMN_BITS = ("D4", "D3", "D2")    # A2 A1 A0 of the column decoder

SIZES_KEYS = sorted(set(bias.SIZES_KEYS + source_array.SIZES_KEYS + switch_array.SIZES_KEYS))


# CONVERTER
def dac8(sizes: dict) -> h.Module:
    module = h.Module(name="dac8")
    nets = {name: module.add(h.Port(name=name)) for name in PORTS}

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Signal(name=name))
        return nets[name]

    # The IREF pin drives the diode of bias_direct, so the gate line VBIAS of the cells is the port IREF.
    # The diode's own ground VSSREF joins VSS in the source array's band, on a line of its own.
    nets["VBIAS"] = nets["IREF"]
    nets["VSSREF"] = nets["VSS"]
    tails = {name: net(name) for name in switch_array.tails()}

    # arrays
    sources = source_array.modules(sizes)
    module.add(sources(**tails, VBIAS=net("VBIAS"), VCAS=net("VCAS"), VSS=net("VSS")), name="source")
    switches = switch_array.switch_array(sizes)
    lines = {name: net(name) for name in switch_array.ports() if name not in tails}
    module.add(switches(**tails, **lines), name="switch")

    # decoders
    supplies = {"VDDD": net("VDDD"), "VSS": net("VSS")}
    rows = decoder.CELLS["row_decoder"]()
    bits = {port: net(bit) for port, bit in zip(("A2", "A1", "A0"), ROW_BITS)}
    module.add(rows(**bits, **{f"ROW{k}": net(f"ROW{k}") for k in range(1, 8)}, **supplies), name="rows")
    columns = decoder.CELLS["column_decoder"]()
    bits = {port: net(bit) for port, bit in zip(("A2", "A1", "A0"), COLUMN_BITS)}
    module.add(columns(**bits, **{f"COLUMN{k}": net(f"COLUMN{k}") for k in range(1, 8)}, **supplies), name="columns")
    dummy = decoder.CELLS["dummy_decoder"]()
    module.add(dummy(D0=net("D0"), D1=net("D1"), ON0=net("ON0"), ON1=net("ON1"), **supplies), name="dummy")

    # bias block and rail decoupling
    block = bias.module("bias_direct", bias.bias_devices(sizes, line=False))
    module.add(block(**{port: net(port) for port in bias.PORTS["bias_direct"]}), name="bias")
    decap = bias.module("rail_decap", bias.rail_decap_devices(sizes))
    module.add(decap(**{port: net(port) for port in bias.PORTS["rail_decap"]}), name="decap")
    return module


# NETLISTS
def files(sizes: dict, source: str) -> dict:
    return {"dac8": common.spice(dac8(sizes), GENERATOR, source, tools=TOOLS)}


def main(argv=None) -> int:
    return common.command("dac8", __doc__.splitlines()[0], files, SIZES_KEYS, argv)


if __name__ == "__main__":
    sys.exit(main())
