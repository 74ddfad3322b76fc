"""Layout of row_decoder, column_decoder, local_gate or dummy_decoder, drawn from its LVS schematic.

generators/decoder.py writes each cell as columns of a PMOS and an NMOS on one gate net. We place the columns
in the schematic's order, with the NMOS row on VSS, the PMOS row under VDDD and Metal2 tracks between them, so
every width, length and connection comes from the schematic.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import draw  # noqa: E402
from similar_cells import netlist  # noqa: E402

KINDS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
SUPPLIES = ("VDDD", "VSS")
COLUMN_GAP = 0.50     # Activ to Activ between columns
ROW_GAP = 0.70        # rails to device rows
CHANNEL_EDGE = 0.75   # device rows to the nearest track
TRACK_PITCH = 0.52
TRACK_WIDTH = 0.24    # Metal2
TRACK_SPACE = 0.60    # between two nets on one track
GATE_DROP = 0.26      # gate contact below its track's via
TIE_FROM_ROW = 0.45   # contact of a gate tied to a rail, from its device row
STRIP_WIDTH = 0.21    # Metal1 from a strip into the channel
TIE_WIDTH = 0.16      # Metal1 over a device to a rail, 0.22 from its strips (M1.e)
PAD = {"Metal1": (0.21, 0.29), "Metal2": (0.29, TRACK_WIDTH)}


# SCHEMATIC
class Mos:
    def __init__(self, name, drain, gate, source, model, width, length):
        self.name, self.drain, self.gate, self.source = name, drain, gate, source
        self.kind = KINDS[model]
        self.width, self.length = width, length


def micrometres(text):
    text = text.strip("'\"")
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def read_schematic(path, cell):
    """The ports of cell and its devices in order."""
    ports, lines = netlist.read(path, cell)
    devices = []
    for words in lines:
        name, drain, gate, source, _, model = words[:6]
        if model not in KINDS:
            raise ValueError(f"{path}: {name} is a {model}, not one of {sorted(KINDS)}")
        params = dict(word.split("=", 1) for word in words[6:])
        devices.append(Mos(name, drain, gate, source, model, micrometres(params["w"]), micrometres(params["l"])))
    return ports, devices


def columns_of(devices):
    """Pairs (pmos, nmos) on one gate net, in the schematic's order."""
    pairs = []
    for k in range(0, len(devices), 2):
        pair = devices[k:k + 2]
        if len(pair) != 2 or pair[0].kind != "pmosHV" or pair[1].kind != "nmosHV" or pair[0].gate != pair[1].gate:
            raise ValueError(f"{pair[0].name} does not start a column of a PMOS and an NMOS on one gate")
        pairs.append(tuple(pair))
    return pairs


def orient(row):
    """Left and right nets of each device, so that neighbours share a signal strip where they can."""
    sides, previous = [], None
    for k, mos in enumerate(row):
        after = set() if k + 1 == len(row) else {row[k + 1].source, row[k + 1].drain} - set(SUPPLIES)

        def score(option):
            left, right = option
            return 2 * (left == previous and left not in SUPPLIES) + (right in after) + 0.5 * (left in SUPPLIES)

        sides.append(max([(mos.source, mos.drain), (mos.drain, mos.source)], key=score))
        previous = sides[-1][1]
    return sides


# CHANNEL ROUTING
class Pin:
    """A place where a net enters the channel: a strip of a device row, or a gate."""

    def __init__(self, net, row, column, side, box):
        self.net, self.row, self.column, self.side, self.box = net, row, column, side, box

    @property
    def x(self):
        return draw.centre(self.box)[0]


def assign_tracks(nets, pins, above):
    """Tracks from the NMOS row up, by the left-edge rule; above[a] holds the nets that must lie below a."""
    span = {}
    for net in nets:
        xs = [pin.x for pin in pins if pin.net == net]
        span[net] = (min(xs), max(xs))
    track, waiting, level = {}, set(nets), 0
    while waiting:
        ready = sorted((net for net in waiting if above.get(net, set()) <= set(track)), key=lambda net: span[net])
        if not ready:
            raise ValueError(f"the channel's nets {sorted(waiting)} must each lie above another")
        end = None
        for net in ready:
            if end is None or span[net][0] > end + TRACK_SPACE:
                track[net] = level
                end = span[net][1]
        waiting -= set(track)
        level += 1
    return track, level


# GATES
def draw_gates(canvas, cell, ports, devices, ntaps=True):
    """The columns of devices drawn into cell, with their channel, rails and taps but no ThickGateOx or pins.

    ntaps as in draw.supply_rails. Returns the Metal1 box of each port, the rails and the cell's extent, in
    the cell's own coordinates.
    """
    pairs = columns_of(devices)

    def rect(layer, box):
        return canvas.rect(layer, box, cell)

    # columns
    width = max(max(p.length, n.length) for p, n in pairs) + 0.68
    column_x = [k * (width + COLUMN_GAP) for k in range(len(pairs))]
    pmos_sides = orient([p for p, _ in pairs])
    nmos_sides = orient([n for _, n in pairs])
    wn_max = max(n.width for _, n in pairs)
    wp_max = max(p.width for p, _ in pairs)
    nmos_top = 1.0 + ROW_GAP + wn_max

    # NMOS row, which fixes the x of every strip before the channel is known
    nmos = [draw.device(canvas, "nmosHV", n.width, n.length, x, nmos_top - n.width, cell=cell)
            for (_, n), x in zip(pairs, column_x)]

    # strips and their nets
    rows = {"P": pmos_sides, "N": nmos_sides}
    strip_net = {(row, c, side): rows[row][c][side] for row in rows for c in range(len(pairs)) for side in (0, 1)}

    def bridged(row, c):
        net = strip_net[(row, c, 1)]
        return c + 1 < len(pairs) and net not in SUPPLIES and net == strip_net[(row, c + 1, 0)]

    # pieces, a strip alone or two strips joined by a Metal1 bridge
    pieces = {}
    for row in ("P", "N"):
        for c in range(len(pairs)):
            for side in (0, 1):
                net = strip_net[(row, c, side)]
                if net in SUPPLIES or (side == 0 and c > 0 and bridged(row, c - 1)):
                    continue
                piece = [(c, 1), (c + 1, 0)] if side == 1 and bridged(row, c) else [(c, side)]
                pieces.setdefault(net, []).append((row, piece))

    gates = {}
    for c, (p, _) in enumerate(pairs):
        if p.gate not in SUPPLIES:
            gates.setdefault(p.gate, []).append(c)

    # nets that pass straight from the PMOS row to the NMOS row at one strip
    direct = {}
    for net, found in pieces.items():
        ps = [piece for row, piece in found if row == "P"]
        ns = [piece for row, piece in found if row == "N"]
        if len(ps) == 1 and len(ns) == 1 and net not in gates:
            shared = [place for place in ps[0] if place in ns[0]]
            if shared:
                direct[net] = shared[0]

    # pins of the other nets, one for each piece and each gate
    def quiet(row, place):
        other = "N" if row == "P" else "P"
        net = strip_net[(other, *place)]
        return net in SUPPLIES or net == strip_net[(row, *place)]

    def strip_x(place, *strips):
        # Widened away from the gate to take a via, from the PCell's strips at 0.07 and 0.45 + L. Both rows
        # take their via at the longer L, so that pins of one net above each other share it, and the Metal1
        # covers the strips too, which leaves no jog narrower than M1.a.
        c, side = place
        x = column_x[c]
        if side == 0:
            x1, x2 = x + 0.23 - STRIP_WIDTH, x + 0.23
        else:
            x1 = x + 0.45 + max(pairs[c][0].length, pairs[c][1].length)
            x2 = x1 + STRIP_WIDTH
        return (min([x1] + [strip[0] for strip in strips]), max([x2] + [strip[2] for strip in strips]))

    def gate_x(c):
        p, n = pairs[c]
        return draw.snap(column_x[c] + 0.34 + min(p.length, n.length) / 2)

    pins = []
    for net, found in pieces.items():
        if net in direct:
            continue
        if len(found) == 1 and net not in gates:
            continue  # one piece, joined in its row
        for row, piece in found:
            place = min(piece, key=lambda place: not quiet(row, place))
            x1, x2 = strip_x(place)
            pins.append(Pin(net, row, *place, (x1, 0, x2, 0)))
    for net, cs in gates.items():
        for c in cs:
            x = gate_x(c)
            pins.append(Pin(net, "G", c, None, (x - 0.105, 0, x + 0.105, 0)))

    # vertical order: at a strip with pins in both rows, the PMOS pin's net lies above
    above = {}
    for pin in pins:
        if pin.row != "P":
            continue
        for other in pins:
            if other.row == "N" and other.net != pin.net and (other.column, other.side) == (pin.column, pin.side):
                above.setdefault(pin.net, set()).add(other.net)
    routed = sorted({pin.net for pin in pins})
    track, tracks = assign_tracks(routed, pins, above)

    # channel and PMOS row
    track_y = [nmos_top + CHANNEL_EDGE + i * TRACK_PITCH for i in range(max(tracks, 1))]
    pmos_bottom = track_y[-1] + CHANNEL_EDGE
    pmos = [draw.device(canvas, "pmosHV", p.width, p.length, x, pmos_bottom, cell=cell)
            for (p, _), x in zip(pairs, column_x)]
    devices_of = {"P": pmos, "N": nmos}
    pmos_top = pmos_bottom + wp_max
    left, right = column_x[0] - 0.62, column_x[-1] + width + 0.62

    # bridges
    for row in ("P", "N"):
        for c in range(len(pairs) - 1):
            if bridged(row, c):
                a, b = devices_of[row][c].strips[1], devices_of[row][c + 1].strips[0]
                rect("Metal1", (a[0], max(a[1], b[1]), b[2], min(a[3], b[3])))

    # direct nets
    boxes = {}
    for net, place in direct.items():
        p_strip = pmos[place[0]].strips[place[1]]
        n_strip = nmos[place[0]].strips[place[1]]
        x1, x2 = strip_x(place, p_strip, n_strip)
        boxes[net] = rect("Metal1", (x1, n_strip[3] - 0.1, x2, p_strip[1] + 0.1))

    # pins down or up to their tracks
    for pin in pins:
        y = track_y[track[pin.net]]
        single = sum(1 for other in pins if other.net == pin.net) == 1
        if pin.row == "G":
            x = gate_x(pin.column)
            contact_y = y - GATE_DROP
            draw.contact(canvas, x, contact_y, pad=(0.21, 0.29), poly=True, cell=cell)
            box = rect("Metal1", (x - 0.105, contact_y - 0.145, x + 0.105, y + 0.145))
        elif pin.row == "P":
            strip = pmos[pin.column].strips[pin.side]
            x1, x2 = strip_x((pin.column, pin.side), strip)
            box = rect("Metal1", (x1, y - 0.145, x2, strip[1] + 0.1))
        else:
            strip = nmos[pin.column].strips[pin.side]
            x1, x2 = strip_x((pin.column, pin.side), strip)
            box = rect("Metal1", (x1, strip[3] - 0.1, x2, y + 0.145))
        boxes.setdefault(pin.net, box)
        if not single:
            draw.via(canvas, pin.x, y, "Metal1", "Metal2", pads=PAD, cell=cell)

    # tracks
    for net in routed:
        xs = [pin.x for pin in pins if pin.net == net]
        if len(xs) > 1:
            y = track_y[track[net]]
            rect("Metal2", (min(xs) - 0.145, y - TRACK_WIDTH / 2, max(xs) + 0.145, y + TRACK_WIDTH / 2))

    # gate poly across the channel
    for c, (p, n) in enumerate(zip(pmos, nmos)):
        x1, x2 = max(p.gate[0], n.gate[0]), min(p.gate[2], n.gate[2])
        rect("GatPoly", (x1, n.gate[3] - 0.1, x2, p.gate[1] + 0.1))

    # rails, taps, NWell and pSD, as in the latch of unit_cell
    pmos_right = column_x[-1] + width
    vss, vdd, well_top = draw.supply_rails(canvas, left, right, column_x[0], pmos_right, pmos_bottom, pmos_top,
                                          cell, ntaps)

    # supply strips to the rails
    for c in range(len(pairs)):
        for side in (0, 1):
            if strip_net[("P", c, side)] == "VDDD":
                strip = pmos[c].strips[side]
                rect("Metal1", (strip[0], strip[1], strip[2], vdd[1] + 0.1))
            if strip_net[("N", c, side)] == "VSS":
                strip = nmos[c].strips[side]
                rect("Metal1", (strip[0], vss[3] - 0.1, strip[2], strip[3]))
            for row, rail in (("P", "VSS"), ("N", "VDDD")):
                if strip_net[(row, c, side)] == rail:
                    raise ValueError(f"{pairs[c][0 if row == 'P' else 1].name} has a strip on {rail}")

    # Gates tied to a rail take a contact at the edge of the channel and a Metal1 strip over their own device.
    for c, (p, _) in enumerate(pairs):
        x = gate_x(c)
        if p.gate == "VDDD":
            y = pmos_bottom - TIE_FROM_ROW
            draw.contact(canvas, x, y, pad=(0.21, 0.29), poly=True, cell=cell)
            rect("Metal1", (x - TIE_WIDTH / 2, y - 0.145, x + TIE_WIDTH / 2, vdd[1] + 0.1))
        elif p.gate == "VSS":
            y = nmos_top + TIE_FROM_ROW
            draw.contact(canvas, x, y, pad=(0.21, 0.29), poly=True, cell=cell)
            rect("Metal1", (x - TIE_WIDTH / 2, vss[3] - 0.1, x + TIE_WIDTH / 2, y + 0.145))

    # ports
    port_boxes = {}
    for port in ports:
        if port == "VDDD":
            port_boxes[port] = vdd
        elif port == "VSS":
            port_boxes[port] = vss
        elif port in boxes:
            port_boxes[port] = boxes[port]
        elif port in pieces:
            row, piece = pieces[port][0]
            c, side = piece[0]
            port_boxes[port] = devices_of[row][c].strips[side]
        else:
            raise ValueError(f"port {port} of {cell.name} reaches no device")
    return {"ports": port_boxes, "vss": vss, "vdd": vdd, "left": left, "right": right, "top": well_top,
            "tracks": {net: track_y[track[net]] for net in routed}, "count": len(devices), "track_count": tracks}


# CELL
def decoder_cell(cell, schematic):
    ports, devices = read_schematic(schematic, cell)
    canvas = draw.Canvas(cell)
    gates = draw_gates(canvas, canvas.top, ports, devices)
    draw.thick_oxide(canvas, (gates["left"], 0.0, gates["right"], gates["top"]))

    # ports
    for port, box in gates["ports"].items():
        if port in SUPPLIES:
            draw.rail_pin(canvas, port, box, gates["left"])
        else:
            draw.pin(canvas, port, box)

    draw.to_origin(canvas)
    return canvas, gates["count"], gates["track_count"]


def main():
    options = globals()  # klayout -rd name=value sets these
    cell = options.get("cell", "local_gate")
    schematic = options.get("schematic", f"cells/{cell}.spice")
    canvas, count, tracks = decoder_cell(cell, schematic)
    draw.save(canvas, options, f"{cell}: {count} devices, {tracks} tracks, from {schematic}")


if __name__ == "__main__":
    main()
