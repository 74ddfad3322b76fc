"""Layout of the bias block from the device table of generators/bias.py."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

NMOS, PMOS = "nmosHV", "pmosHV"
STUB_WIDTH = 0.24     # Metal2 and Metal4 stubs down and up to the tracks
TRACK_WIDTH = 0.24    # Metal3 tracks
TRACK_PITCH = 0.56
GATE_REACH = 0.50     # gate contact beyond the active's right edge
DEVICE_GAP = 0.80     # gate contact to the next device's active
WELL_GAP = 3.30       # devices in wells of different nets, NW.b1 (1.8) and NW.c1 (0.62) on each side
TAP_HEIGHT = 1.0      # ntap1 1 um tall for NBL.a
TAP_GAP = 0.80        # active to the tap bus, pSD.j1 and pSD.i1 (0.40) with room
WELL_MARGIN = 0.70    # NWell beyond the ntap bus and the pmos actives, NW.e1 and NW.c1 (0.62)
PORT_PAD = (0.60, 0.29)
BUS_WIDTH = 6.0       # Metal5 VSS bus over the channel, from the port edge
BUS_STEP = 2.0        # via stacks from the VSS track up to the bus

# Devices of each row from the left, the pmos row in wells named by their net
NMOS_ROW = ["mline", "mdsrc0", "mdcas0", "mdsrc1", "mdcas1", "mdsrc2", "mdcas2", "mdsrc3", "mdcas3",
            "mcref", "mcsrc0", "mccas0", "mcsrc1", "mccas1", "mcsrc2", "mccas2", "mccas3", "mccas4",
            "mbref", "mneq", "mncap", "mndrvs", "mndrv", "mnoff", "mgeq", "mgcap", "mgdrv", "mgoff"]
ROTATED = {"mdsrc0", "mdsrc1", "mdsrc2", "mdsrc3", "mdcas0", "mdcas1", "mdcas2", "mdcas3",
           "mcref", "mcsrc0", "mcsrc1", "mcsrc2", "mccas0", "mccas1", "mccas2", "mccas3", "mccas4",
           "mbref", "mneq", "mncap", "mndrvs"}
PMOS_WELLS = [("VDDA", ["mpa", "mpcas"]), ("eqtail", ["mpeqtail"]), ("tdrv", ["mprep"]),
              ("VDDD", ["mpb", "mpeq", "mpcap", "mpoff", "mpuh", "mpul"]),
              ("VSWH", ["mfeq", "mfcap"]), ("VSWL", ["mfdrv", "mfoff"])]


# DEVICES
class Placed:
    """A device of the table, drawn facing the channel, with the stubs that its terminals need.

    A device named in ROTATED lies as the array's sources and cascodes, its current along y.
    """

    def __init__(self, canvas, spec, x, edge, facing):
        self.spec, self.facing = spec, facing
        kind = NMOS if spec.kind == "nmos" else PMOS
        self.terminals = []  # (net, x, y of the via)
        if spec.name in ROTATED:
            self.rotated(canvas, kind, spec, x, edge)
            return
        y = edge - spec.w if facing == "up" else edge
        self.device = draw.device(canvas, kind, spec.w, spec.l, x, y, fingers=spec.fingers)
        active = self.device.active
        self.right = active[2] + GATE_REACH + 0.15

        # source and drain strips, alternating from the left
        sign = 1 if facing == "up" else -1
        inner = active[3] if facing == "up" else active[1]
        via_y = draw.snap(inner - sign * 0.20) if spec.w >= 0.8 else draw.snap(draw.centre(active)[1])
        self.strips = [(spec.s if k % 2 == 0 else spec.d, strip) for k, strip in enumerate(self.device.strips)]
        for net, strip in self.strips:
            self.terminals.append((net, draw.snap(draw.centre(strip)[0]), via_y))

        # gate fingers joined by a poly bar beyond the channel side, contacted right of the active
        gates = self.device.gates
        bar = (inner + sign * 0.10, inner + sign * 0.40)
        for gate in gates:
            canvas.rect("GatPoly", (gate[0], inner, gate[2], bar[1]))
        contact_x = draw.snap(active[2] + GATE_REACH)
        canvas.rect("GatPoly", (gates[0][0], bar[0], contact_x + 0.15, bar[1]))
        self.gate_contact(canvas, spec.g, contact_x, draw.snap((bar[0] + bar[1]) / 2), sign)

    def rotated(self, canvas, kind, spec, x, edge):
        pcell = canvas.pcell(kind, {"w": draw.um_string(spec.w), "l": draw.um_string(spec.l), "ng": 1})
        height = pcell.dbbox_per_layer(canvas.layer["Activ"]).width()
        self.device = draw.device(canvas, kind, spec.w, spec.l, x, edge - height, rot=90)
        active = self.device.active
        self.right = active[2] + GATE_REACH + 0.15

        # source strip below, drain strip above, each with its via at its own x
        source, drain = self.device.strips
        self.strips = [(spec.s, source), (spec.d, drain)]
        self.terminals.append((spec.s, draw.snap(active[0] + 0.30), draw.snap(draw.centre(source)[1])))
        self.terminals.append((spec.d, draw.snap(active[2] - 0.30), draw.snap(draw.centre(drain)[1])))

        # gate poly out to the right
        gate = self.device.gate
        contact_x = draw.snap(active[2] + GATE_REACH)
        contact_y = draw.snap(draw.centre(gate)[1])
        canvas.rect("GatPoly", (gate[2] - 0.1, contact_y - 0.15, contact_x + 0.15, contact_y + 0.15))
        self.gate_contact(canvas, spec.g, contact_x, contact_y, 1)

    def gate_contact(self, canvas, net, x, y, sign):
        half = draw.CONT / 2
        canvas.rect("Cont", (x - half, y - half, x + half, y + half))
        canvas.rect("Metal1", (x - 0.15, y - sign * 0.15, x + 0.15, y + sign * 0.55))
        self.terminals.append((net, x, draw.snap(y + sign * 0.40)))


def place_row(canvas, specs, x, edge, facing):
    placed = []
    for spec in specs:
        device = Placed(canvas, spec, x, edge, facing)
        placed.append(device)
        x = device.right + DEVICE_GAP
    return placed


# CHANNEL
def tracks_for(nets, bottom):
    return {net: draw.snap(bottom + TRACK_PITCH / 2 + k * TRACK_PITCH) for k, net in enumerate(nets)}


def stub(canvas, net, x, via_y, tracks, facing, spans):
    """A Metal2 stub up from an nmos terminal, or a Metal4 stub down from a pmos one, to the net's track."""
    track_y = tracks[net]
    if facing == "up":
        draw.via(canvas, x, via_y, "Metal1", "Metal2", pads={"Metal2": (0.29, 0.29)})
        canvas.rect("Metal2", (x - STUB_WIDTH / 2, via_y, x + STUB_WIDTH / 2, track_y))
        draw.via(canvas, x, track_y, "Metal2", "Metal3", pads={"Metal2": (STUB_WIDTH, 0.29), "Metal3": (0.29, TRACK_WIDTH)})
    else:
        draw.via(canvas, x, via_y, "Metal1", "Metal4", pads={"Metal4": (0.29, 0.29)})
        canvas.rect("Metal4", (x - STUB_WIDTH / 2, track_y, x + STUB_WIDTH / 2, via_y))
        draw.via(canvas, x, track_y, "Metal3", "Metal4", pads={"Metal3": (0.29, TRACK_WIDTH), "Metal4": (STUB_WIDTH, 0.29)})
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


# TAPS AND WELLS
def strips_to_bus(canvas, placed, net, bus):
    for device in placed:
        for strip_net, strip in device.strips:
            if strip_net == net:
                low, high = min(strip[1], bus[1] + 0.1), max(strip[3], bus[3] - 0.1)
                canvas.rect("Metal1", (strip[0], low, strip[2], high))


def vss_bus(canvas, y, span, left, stubs):
    """A Metal5 bus over the channel from the port edge, joined to the VSS track by via stacks.

    The rail followers return 2.3 mA on VSS. With the 0.24 um track alone, the extracted dac8 held the whole
    block's ground, and so the IREF diode's body, 39 mV above the VSS pin at tt (design review R23). The
    stacks keep clear of the Via3 pads that the pmos row's VSS stubs already have on the track.
    """
    bottom = y - TRACK_PITCH / 2
    canvas.rect("Metal5", (left, bottom, span[1] + 0.145, bottom + BUS_WIDTH))
    x = span[0] + 0.5
    while x < span[1] - 0.2:
        if all(abs(x - stub) > 0.6 for stub in stubs):
            draw.via(canvas, x, y, "Metal3", "Metal5", pads={"Metal3": (0.29, TRACK_WIDTH), "Metal4": (0.50, 0.29),
                                                             "Metal5": (0.29, 0.29)})
        x += BUS_STEP


# CELL
def bias_layout(sizes, top="bias", line=True):
    """The bias cell, or with line False the variant without mline, whose ports are those of top."""
    generator = draw.generator("bias")
    specs = {spec.name: spec for spec in generator.bias_devices(sizes, line)}
    nmos_row = NMOS_ROW if line else [name for name in NMOS_ROW if name != "mline"]
    ports = generator.PORTS["bias" if line else "bias_direct"]
    listed = nmos_row + [name for _, names in PMOS_WELLS for name in names]
    if sorted(listed) != sorted(specs):
        raise ValueError(f"the rows and the generator's devices differ: {sorted(set(listed) ^ set(specs))}")
    nmos_specs = [specs[name] for name in nmos_row]
    canvas = draw.Canvas(top)
    rect = canvas.rect

    # nmos row, tops on one line, over a ptap bus
    x0 = 2.0
    nmos_top = TAP_HEIGHT + TAP_GAP + max(spec.w for spec in nmos_specs)
    nmos = place_row(canvas, nmos_specs, x0, nmos_top, "up")
    right = nmos[-1].right
    ptap = draw.tap_bus(canvas, "ptap1", x0 - 1.0, right + 0.5, 0.0, TAP_HEIGHT)
    strips_to_bus(canvas, nmos, "VSS", ptap)

    # Channel, one track for each net. VSS takes the lowest, so that the level above can widen its line
    # downwards from the port for the rail followers' return.
    nets = sorted({net for spec in specs.values() for net in (spec.d, spec.g, spec.s)},
                  key=lambda net: (net not in ports, net != "VSS", net))
    channel = draw.snap(nmos_top + 1.4)
    tracks = tracks_for(nets, channel)
    channel_top = channel + len(nets) * TRACK_PITCH

    # pmos row in its wells, bottoms on one line
    pmos_bottom = draw.snap(channel_top + 1.4)
    pmos_height = max(specs[name].w for _, names in PMOS_WELLS for name in names)
    ntap_y = draw.snap(pmos_bottom + pmos_height + TAP_GAP)
    pmos, x = [], x0
    for net, names in PMOS_WELLS:
        group = place_row(canvas, [specs[name] for name in names], x, pmos_bottom, "down")
        left, group_right = group[0].device.active[0], group[-1].right
        bus = draw.tap_bus(canvas, "ntap1", left, group_right, ntap_y, TAP_HEIGHT)
        strips_to_bus(canvas, group, net, bus)
        rect("NWell", (left - WELL_MARGIN, pmos_bottom - WELL_MARGIN, group_right + WELL_MARGIN,
                       ntap_y + TAP_HEIGHT + WELL_MARGIN))
        top = max(device.device.active[3] for device in group)
        rect("pSD", (left - 0.30, pmos_bottom - 0.40, group[-1].device.active[2] + 0.30, top + 0.40))
        pmos += group
        x = group_right + WELL_GAP
    right = max(right, pmos[-1].right)

    # stubs and tracks
    spans = {}
    for device in nmos + pmos:
        for net, x, via_y in device.terminals:
            stub(canvas, net, x, via_y, tracks, device.facing, spans)

    # ports at the channel's left end
    port_x = x0 - 1.2
    for net in ports:
        y = tracks[net]
        low, high = spans[net]
        spans[net] = (port_x, high)
        draw.via(canvas, port_x, y, "Metal1", "Metal3",
                 pads={"Metal1": PORT_PAD, "Metal2": (0.50, 0.29), "Metal3": (0.29, TRACK_WIDTH)})
        draw.pin(canvas, net, (port_x - PORT_PAD[0] / 2, y - PORT_PAD[1] / 2, port_x + PORT_PAD[0] / 2, y + PORT_PAD[1] / 2))
    for net, (low, high) in spans.items():
        y = tracks[net]
        rect("Metal3", (low - 0.145, y - TRACK_WIDTH / 2, high + 0.145, y + TRACK_WIDTH / 2))
    vss_bus(canvas, tracks["VSS"], spans["VSS"], port_x - PORT_PAD[0] / 2,
            [x for device in pmos for net, x, _ in device.terminals if net == "VSS"])

    draw.thick_oxide(canvas, (x0 - 1.0, 0.0, right + 0.5, ntap_y + TAP_HEIGHT))
    draw.to_origin(canvas)
    return canvas


def main():
    options = globals()  # klayout -rd name=value sets these
    sizes_path, sizes = draw.read_sizes(options)
    line = options.get("line", "1") != "0"
    top = options.get("top", "bias" if line else "bias_direct")
    draw.save(bias_layout(sizes, top, line), options, f"{top}: from {sizes_path}")


if __name__ == "__main__":
    main()
