"""Reading of one subcircuit of a SPICE netlist, shared by the layout scripts, the bench scripts and the tests."""

from pathlib import Path


def read(path, cell):
    """The ports of cell and the words of each of its device lines, with continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if not raw.strip() or raw.startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside:
            devices.append(words)
    if ports is None:
        raise ValueError(f"{path} has no subcircuit {cell}")
    return ports, devices
