"""Layout of the switch array of the 8-bit DAC, the 65 switch slices over the source array's tails."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decoder  # noqa: E402
import draw  # noqa: E402
import floorplan  # noqa: E402
import unit_cell  # noqa: E402

SIDE = 8
LINE_WIDTH = 0.24      # Metal3 and Metal4 signal lines
PAD = {"Metal1": (0.21, 0.29), "Metal2": (0.62, 0.24), "Metal3": (0.62, 0.24), "Metal4": (0.24, 0.62)}  # stack pads, M2.d to M4.d
TAP_GAP = 0.30         # xb1's latch ntaps to those of xb0 above, Activ space 0.21
COLUMN_CLEARANCE = 0.75  # column line beyond the last tail track, xb0's
LINE_A_FROM_TRACK = 0.78   # local gate's ROW line above its input pads, between its tracks 1 and 2
LINE_B_FROM_TRACK = 0.95   # ROW_NEXT line below them, over the nmos row
LINK_GAP = 1.00        # ON0 link left of the ON1 link
IOUTP_GROWTH = 0.40    # IOUTP strip widened towards the latch, IOUTN away from the pairs
IOUTN_GROWTH = 0.25
STRAP_WIDTH = 2.00     # VDDD, VSS, IOUTP, IOUTN, VSWH and VSWL straps at the sides
STRAP_GAP = 0.60
BUS_PITCH = 0.80       # ROW1 to ROW7 lines beside column 0
RING_GAP = 1.00        # guard ring to the nearest shape inside
PIN_LENGTH = 0.50
TAIL_WIDTH = 0.30      # Metal3 of the tail pins, as the source array's tail tracks


def column_x(column):
    return column * floorplan.COLUMN_PITCH


# LOCAL GATE
def local_gate(canvas, schematic):
    """The local gate of generators/decoder.py, drawn as layout/decoder.py draws it, with its inputs and ON
    taken up to Metal3 at its input track, COLUMN and ON on to Metal4.

    The Metal3 stubs run from ROW up to line A and from ROW_NEXT down to line B, in the gate's own
    coordinates, which the slice turns upside down.
    """
    # The gate shares the latch's VDDD rail and NWell, whose ntaps tie both. Two rows of ntaps side by side
    # would merge their nBuLay into necks under the 0.62 um of nmosi.d.
    ports, devices = decoder.read_schematic(schematic, "local_gate")
    cell = canvas.cell("local_gate")
    gates = decoder.draw_gates(canvas, cell, ports, devices, ntaps=False)
    boxes = gates["ports"]
    track = gates["tracks"]["ROW"]
    if any(gates["tracks"].get(port) != track for port in ("ROW_NEXT", "COLUMN")):
        raise ValueError(f"{schematic}: the local gate's inputs lie on more than one track, {gates['tracks']}")
    line_a, line_b = track + LINE_A_FROM_TRACK, track - LINE_B_FROM_TRACK
    x = {port: draw.snap(draw.centre(boxes[port])[0]) for port in ("ROW", "ROW_NEXT", "COLUMN", "ON")}

    # inputs and output up to their stacks
    for port in ("ROW", "ROW_NEXT"):
        draw.via(canvas, x[port], track, "Metal1", "Metal3", pads=dict(PAD, Metal3=(LINE_WIDTH, 0.29)), cell=cell)
    for port in ("COLUMN", "ON"):
        draw.via(canvas, x[port], track, "Metal1", "Metal4", pads=PAD, cell=cell)

    # stubs to the row lines
    half = LINE_WIDTH / 2
    canvas.rect("Metal3", (x["ROW"] - half, track, x["ROW"] + half, line_a + half), cell)
    canvas.rect("Metal3", (x["ROW_NEXT"] - half, line_b - half, x["ROW_NEXT"] + half, track), cell)

    info = dict(gates, x=x, track=track, line_a=line_a, line_b=line_b)
    return cell, info


# SLICES
def d_stack(canvas, cell, switch, slice_x, link_x):
    """D of a slice's latch up to Metal3 and along to link_x, returning the y of that line.

    The D pad sits on the level of track T3, and T1 to T3 all cross its column, so the stack stands on the
    level of T4, which ends short of it.
    """
    d = draw.shift(switch["d"], slice_x, 0)
    d_x = draw.snap(draw.centre(d)[0])
    y = switch["tracks"]["T4"]
    canvas.rect("Metal1", (d[0], y - 0.145, d[2], d[1] + 0.1), cell)
    draw.via(canvas, d_x, y, "Metal1", "Metal3", pads=PAD, cell=cell)
    half = LINE_WIDTH / 2
    canvas.rect("Metal3", (min(d_x, link_x) - 0.31, y - half, max(d_x, link_x) + 0.31, y + half), cell)
    draw.via(canvas, link_x, y, "Metal3", "Metal4", pads=PAD, cell=cell)
    return y


def clk_via(canvas, cell, switch, slice_x):
    # CLK's own track via on T1 takes the row's Metal3 line
    x, y = slice_x + switch["clk_x"], switch["tracks"]["T1"]
    draw.via(canvas, x, y, "Metal2", "Metal3", pads={"Metal2": (0.29, 0.24), "Metal3": (0.62, LINE_WIDTH)},
             cell=cell)
    return y


def unary_slice(canvas, sizes, pitch, gate_cell, gate):
    """A slice of 4 units with its local gate above the latch, upside down, so that both share VDDD.

    The origin is at the left edge of the slice's column and the bottom of its switch pairs.
    """
    cell = canvas.cell("unary_slice")
    slice_x = floorplan.TILE_X
    switch_cell, switch = unit_cell.switch_slice(canvas, sizes, 4, pitch)
    canvas.place(switch_cell, slice_x, 0, into=cell)

    # column line and local gate
    # The column line toggles with the code, so it stands beyond the last tail track rather than beside one,
    # over the gate's COLUMN input.
    tail_end = floorplan.TILE_X + floorplan.TAIL_OFFSET + (floorplan.TRACKS - 1) * floorplan.track_pitch(sizes)
    column_line = draw.snap(tail_end + COLUMN_CLEARANCE)
    gate_x = draw.snap(column_line - gate["x"]["COLUMN"])
    if gate_x + gate["right"] > floorplan.COLUMN_PITCH:
        raise ValueError(f"the local gate reaches {gate_x + gate['right']:.3f} um, past the column pitch of "
                         f"{floorplan.COLUMN_PITCH} um")
    gate_y = draw.snap(switch["vdd"][1] + gate["vdd"][3])  # on the latch's VDDD rail
    canvas.place(gate_cell, gate_x, gate_y, into=cell, mirror=True)

    def flipped(y):
        return gate_y - y

    gate_vdd = draw.mirrored(gate["vdd"], gate_x, gate_y)

    # D from ON
    on_x = gate_x + gate["x"]["ON"]
    d_y = d_stack(canvas, cell, switch, slice_x, on_x)
    canvas.rect("Metal4", (on_x - LINE_WIDTH / 2, d_y, on_x + LINE_WIDTH / 2, flipped(gate["track"])), cell)

    clk_y = clk_via(canvas, cell, switch, slice_x)
    gate_vss = draw.mirrored(gate["vss"], gate_x, gate_y)
    info = dict(switch, slice_x=slice_x, clk_y=clk_y, column_line=column_line, on_x=on_x, shield_x=tail_end,
                column_y=flipped(gate["track"]), line_a=flipped(gate["line_a"]), line_b=flipped(gate["line_b"]),
                vdd=(switch["vdd"][0] + slice_x, switch["vdd"][1], gate_vdd[2], switch["vdd"][3]),
                gate_vss=gate_vss, top=gate_y, gate_left=gate_x + gate["left"], gate_right=gate_x + gate["right"])
    return cell, info


def binary_slice(canvas, sizes, pitch, n, tail_x, link_x, left=None):
    """A slice of n units with its tail fill run out to the tail's track at tail_x and D along to link_x.

    The pairs start at the source tile's first piece, or where the latch's left edge falls at left.
    """
    cell = canvas.cell(f"binary_slice_{n}u")
    switch_cell, switch = unit_cell.switch_slice(canvas, sizes, n, pitch)
    slice_x = floorplan.TILE_X if left is None else draw.snap(left - switch["left"])
    canvas.place(switch_cell, slice_x, 0, into=cell)

    # tail fill out to the track
    fill = switch["fill"]
    fill_end = slice_x + (n - 1) * pitch + fill[2]
    if tail_x + 0.30 > fill_end:
        canvas.rect("Metal1", (fill_end - 0.1, fill[1], tail_x + 0.30, fill[3]), cell)

    d_y = d_stack(canvas, cell, switch, slice_x, link_x)
    clk_y = clk_via(canvas, cell, switch, slice_x)
    info = dict(switch, slice_x=slice_x, clk_y=clk_y, d_y=d_y,
                vdd=draw.shift(switch["vdd"], slice_x, 0), vss=draw.shift(switch["vss"], slice_x, 0))
    return cell, info


# ARRAY
def switch_array(sizes, schematic, top="switch_array"):
    canvas = draw.Canvas(top)
    rect = canvas.rect
    half = LINE_WIDTH / 2
    pitch = floorplan.piece_pitch(sizes)
    tails = floorplan.tail_x(sizes)
    tiles = floorplan.tiles(sizes)
    order = sizes["floorplan"]["order"]
    if len(order) != SIDE:
        raise ValueError(f"[floorplan] order {order} is not of the {SIDE} rows that the switch array's ports hold")

    def hline(layer, x1, x2, y, width=LINE_WIDTH):
        return rect(layer, (min(x1, x2), y - width / 2, max(x1, x2), y + width / 2))

    def vline(layer, x, y1, y2, width=LINE_WIDTH):
        return rect(layer, (x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))

    def band(layer, box, x1, x2):
        # a slice's horizontal rail run from x1 to x2
        return rect(layer, (x1, box[1], x2, box[3]))

    # SLICE CELLS
    gate_cell, gate = local_gate(canvas, schematic)
    unary_cell, unary = unary_slice(canvas, sizes, pitch, gate_cell, gate)
    binary_row, binary_column = tiles["xb0"]
    if binary_column != SIDE - 1:
        raise ValueError(f"the binary tile is in column {binary_column}; its rails run out to the right of column 7")
    binary_left = column_x(binary_column)
    links = {"ON1": unary["on_x"], "ON0": unary["on_x"] - LINK_GAP}

    # xb0's latch lines up with that of xb1, so that their ntaps stand in columns
    binary = {"xb1": binary_slice(canvas, sizes, pitch, 2, tails["xb1_tail"] - binary_left, links["ON1"])}
    latch_left = binary["xb1"][1]["slice_x"] + binary["xb1"][1]["left"]
    binary["xb0"] = binary_slice(canvas, sizes, pitch, 1, tails["xb0_tail"] - binary_left, links["ON0"], latch_left)
    row_pitch = draw.snap(unary["top"] + unit_cell.ROW_GAP)

    def base(row):
        return row * row_pitch

    # UNARY SLICES
    slices = {}  # name: (row, column)
    for name, (row, column) in tiles.items():
        if name.startswith("xu"):
            canvas.place(unary_cell, column_x(column), base(row))
            slices[name] = (row, column)

    # BINARY SLICES
    # xb1 takes the place of a unary slice. xb0 stands upside down on it, in the place of the local gate, with
    # its latch's ntaps TAP_GAP above those of xb1.
    xb1_cell, xb1 = binary["xb1"]
    xb0_cell, xb0 = binary["xb0"]
    xb1_y = base(binary_row)
    canvas.place(xb1_cell, binary_left, xb1_y)
    xb0_y = draw.snap(xb1_y + xb1["vdd"][3] + 0.03 + TAP_GAP + 0.03 + xb0["vdd"][3])
    canvas.place(xb0_cell, binary_left, xb0_y, mirror=True)

    def in_xb0(box):
        return draw.mirrored(box, binary_left, xb0_y)

    def in_xb1(box):
        return draw.shift(box, binary_left, xb1_y)

    rect("Metal1", (binary_left + max(xb0["vdd"][0], xb1["vdd"][0]), in_xb1(xb1["vdd"])[3],
                    binary_left + min(xb0["vdd"][2], xb1["vdd"][2]), in_xb0(xb0["vdd"])[1]))

    # EDGES OF THE SLICES
    unary_right = max(unary["gate_right"], unary["slice_x"] + unary["right"])
    core_left = min(unary["slice_x"] + unary["left"],
                    binary_left + min(info["slice_x"] + info["left"] for info in (xb0, xb1)))
    core_right = max(column_x(SIDE - 1) + unary_right,
                     binary_left + max(info["slice_x"] + info["right"] for info in (xb0, xb1)))
    core_top = max(base(SIDE - 1) + unary["top"], xb0_y - xb0["ioutn"][1] + IOUTN_GROWTH)
    core_bottom = min(unary["ioutn"][1] - IOUTN_GROWTH, 0.0)

    # SIDE STRAPS
    # Metal2 carries VDDD, VSS, IOUTP and IOUTN, and Metal4 the row lines, CLK, VSWH and VSWL, so each side
    # holds both sets over the same width.
    bus = {k: draw.snap(core_left - 1.0 - (k - 1) * BUS_PITCH) for k in range(1, SIDE)}
    clk_left = draw.snap(bus[SIDE - 1] - BUS_PITCH)
    left_straps = {}
    x = clk_left - STRAP_GAP
    for name in ("VSWH", "VSWL"):
        left_straps[name] = (x - STRAP_WIDTH, x)
        x -= STRAP_WIDTH + STRAP_GAP
    x = core_left - 1.0
    for name in ("VDDD", "VSS"):
        left_straps[name] = (x - STRAP_WIDTH, x)
        x -= STRAP_WIDTH + STRAP_GAP
    right_straps = {}
    x = core_right + 1.0
    for name in ("VDDD", "VSS", "IOUTP", "IOUTN"):
        right_straps[name] = (x, x + STRAP_WIDTH)
        x += STRAP_WIDTH + STRAP_GAP
    clk_right = draw.snap(core_right + 1.0)
    x = clk_right + STRAP_GAP
    for name in ("VSWH", "VSWL"):
        right_straps[name] = (x, x + STRAP_WIDTH)
        x += STRAP_WIDTH + STRAP_GAP
    outer_left = min(x1 for x1, _ in left_straps.values())
    outer_right = max(x2 for _, x2 in right_straps.values())

    # guard ring and edges
    ring_inner = (outer_left - RING_GAP, core_bottom - RING_GAP, outer_right + RING_GAP, core_top + RING_GAP)
    ring = draw.ring(canvas, ring_inner, width=unit_cell.RING_WIDTH)
    bottom, top_edge = ring[1], ring[3]

    def strap_centre(straps, name):
        return (straps[name][0] + straps[name][1]) / 2

    def strap_vias(straps, name, y, bottom_metal, top_metal, pad_height):
        # two vias across a strap, each with its own pads
        x1, x2 = straps[name]
        for x in (x1 + STRAP_WIDTH / 4, x2 - STRAP_WIDTH / 4):
            draw.via(canvas, x, y, bottom_metal, top_metal,
                     pads={bottom_metal: (0.62, pad_height), top_metal: (0.62, pad_height)})

    # straps and CLK spines
    for straps in (left_straps, right_straps):
        for name, (x1, x2) in straps.items():
            layer = "Metal4" if name.startswith("VSW") else "Metal2"
            rect(layer, (x1, bottom, x2, top_edge))
    for x in (clk_left, clk_right):
        vline("Metal4", x, core_bottom, top_edge)

    # ring to VSS where the VSS straps cross it
    for straps in (left_straps, right_straps):
        for y in (ring[1] + unit_cell.RING_WIDTH / 2, ring[3] - unit_cell.RING_WIDTH / 2):
            strap_vias(straps, "VSS", y, "Metal1", "Metal2", unit_cell.RING_WIDTH)

    # ROWS
    # The binary row's unary slices join the left straps alone, since the binary slices' rails run to the
    # right straps at their own heights.
    unary_end = column_x(binary_column - 1) + unary_right
    for row in range(SIDE):
        y0 = base(row)
        sides = (left_straps,) if row == binary_row else (left_straps, right_straps)

        def reach(name):
            return unary_end if row == binary_row else right_straps[name][1]

        # supplies
        vss = draw.shift(unary["vss"], 0, y0)
        band("Metal1", vss, left_straps["VSS"][0], right_straps["VSS"][1])
        for straps in (left_straps, right_straps):
            strap_vias(straps, "VSS", draw.centre(vss)[1], "Metal1", "Metal2", 0.29)
        for key, name in (("gate_vss", "VSS"), ("vdd", "VDDD")):
            box = draw.shift(unary[key], 0, y0)
            band("Metal1", box, left_straps[name][0], reach(name))
            for straps in sides:
                strap_vias(straps, name, draw.centre(box)[1], "Metal1", "Metal2", 0.29)

        # switch rails and CLK
        for name in ("VSWH", "VSWL"):
            y = y0 + unary[name.lower() + "_y"]
            hline("Metal3", left_straps[name][0], reach(name), y, unit_cell.METAL3_WIDTH)
            for straps in sides:
                strap_vias(straps, name, y, "Metal3", "Metal4", unit_cell.METAL3_WIDTH)
        clk_y = y0 + unary["clk_y"]
        hline("Metal3", clk_left - 0.31, unary_end if row == binary_row else clk_right + 0.31, clk_y)
        for x in (clk_left,) if row == binary_row else (clk_left, clk_right):
            draw.via(canvas, x, clk_y, "Metal3", "Metal4", pads=PAD)

        # outputs, widened for the row's current
        ioutp, ioutn = unary["ioutp"], unary["ioutn"]
        first = unary["slice_x"]
        band("Metal1", (0, y0 + ioutp[1], 0, y0 + ioutp[3] + IOUTP_GROWTH), first, right_straps["IOUTP"][1])
        band("Metal1", (0, y0 + ioutn[1] - IOUTN_GROWTH, 0, y0 + ioutn[3]), first, right_straps["IOUTN"][1])
        strap_vias(right_straps, "IOUTP", y0 + (ioutp[1] + ioutp[3] + IOUTP_GROWTH) / 2, "Metal1", "Metal2", 0.29)
        strap_vias(right_straps, "IOUTN", y0 + (ioutn[1] - IOUTN_GROWTH + ioutn[3]) / 2, "Metal1", "Metal2", 0.29)

    # BINARY SLICES TO THE RIGHT STRAPS
    # xb1's VSS rail is its row's. xb0's VSS and both VDDD rails, the switch rails and CLK run out here.
    rails = [(in_xb1(xb1["vdd"]), "VDDD"), (in_xb0(xb0["vdd"]), "VDDD"), (in_xb0(xb0["vss"]), "VSS")]
    for box, name in rails:
        band("Metal1", box, box[0], right_straps[name][1])
        strap_vias(right_straps, name, draw.centre(box)[1], "Metal1", "Metal2", 0.29)
    for info, height in ((xb1, lambda y: xb1_y + y), (xb0, lambda y: xb0_y - y)):
        start = binary_left + info["slice_x"]
        for name in ("VSWH", "VSWL"):
            y = height(info[name.lower() + "_y"])
            hline("Metal3", start, right_straps[name][1], y, unit_cell.METAL3_WIDTH)
            strap_vias(right_straps, name, y, "Metal3", "Metal4", unit_cell.METAL3_WIDTH)
        clk_y = height(info["clk_y"])
        hline("Metal3", start + info["clk_x"] - 0.31, clk_right + 0.31, clk_y)
        draw.via(canvas, clk_right, clk_y, "Metal3", "Metal4", pads=PAD)

    # xb0's outputs, widened as the rows' are, upside down
    ioutp = in_xb0(xb0["ioutp"])
    ioutn = in_xb0(xb0["ioutn"])
    first = binary_left + xb0["slice_x"]
    band("Metal1", (0, ioutp[1] - IOUTP_GROWTH, 0, ioutp[3]), first, right_straps["IOUTP"][1])
    band("Metal1", (0, ioutn[1], 0, ioutn[3] + IOUTN_GROWTH), first, right_straps["IOUTN"][1])
    strap_vias(right_straps, "IOUTP", (ioutp[1] - IOUTP_GROWTH + ioutp[3]) / 2, "Metal1", "Metal2", 0.29)
    strap_vias(right_straps, "IOUTN", (ioutn[1] + ioutn[3] + IOUTN_GROWTH) / 2, "Metal1", "Metal2", 0.29)

    # ROW LINES
    # Physical row order[i] holds logical row i, whose local gates take row[i] on line A and row[i + 1] on
    # line B. row[0] is tied to VDDD and row[8] to VSS at the left straps.
    line_ends = {}
    for i in range(SIDE):
        row = order[i]
        end = unary_end if row == binary_row else column_x(SIDE - 1) + unary_right
        for key, line in (("line_a", i), ("line_b", i + 1)):
            y = base(row) + unary[key]
            if line == 0 or line == SIDE:
                name = "VDDD" if line == 0 else "VSS"
                x = strap_centre(left_straps, name)
                hline("Metal3", x - 0.31, end, y)
                draw.via(canvas, x, y, "Metal2", "Metal3", pads=PAD)
            else:
                hline("Metal3", bus[line] - 0.31, end, y)
                draw.via(canvas, bus[line], y, "Metal3", "Metal4", pads=PAD)
                line_ends.setdefault(line, []).append(y)
    for line, ys in line_ends.items():
        vline("Metal4", bus[line], min(ys) - 0.31, top_edge)
        draw.metal_pin(canvas, f"ROW{line}", (bus[line] - half, top_edge - PIN_LENGTH, bus[line] + half, top_edge),
                       "Metal4")

    # COLUMN LINES
    # Physical column order[j] holds logical column j, whose local gates take column line j + 1. Column 7
    # has none, so its line ties the gates' inputs to VSS through the bottom row's local-gate rail.
    for j in range(SIDE):
        column = order[j]
        x = column_x(column) + unary["column_line"]
        rows = [row for row, c in slices.values() if c == column]
        low = base(min(rows)) + unary["column_y"]
        if j + 1 < SIDE:
            vline("Metal4", x, low - 0.31, top_edge)
            draw.metal_pin(canvas, f"COLUMN{j + 1}", (x - half, top_edge - PIN_LENGTH, x + half, top_edge), "Metal4")

            # A column line 2 um beside the top row's tail coupled 4.1 fF into it and lifted it by 0.45 V when
            # the line rose. A VSS line on the track that only xb0's column uses screens the tails.
            shield = column_x(column) + unary["shield_x"]
            vline("Metal4", shield, core_bottom, base(SIDE - 1) + unary["top"])
            for row in range(SIDE):
                draw.via(canvas, shield, base(row) + draw.centre(unary["gate_vss"])[1], "Metal1", "Metal4", pads=PAD)
        else:
            high = base(max(rows)) + unary["column_y"]
            vline("Metal4", x, low - 0.31, high + 0.31)
            tie_y = draw.centre(unary["gate_vss"])[1] + base(min(rows))
            draw.via(canvas, x, tie_y, "Metal1", "Metal4", pads=PAD)

    # TAILS
    # Each tail leaves its slice's fill on a via stack at its pin's x and runs straight down on Metal4, which
    # no row crosses. Below the bottom row it drops to Metal3, the metal of the source array's tail pins. A
    # Metal2 bar joins the stack to the pairs' tail vias, whose pads alone are under the Metal2 area (M2.d).
    drop_y = core_bottom - RING_GAP / 2
    tail_y = {name: (column, base(row) + unary["tails"][0][1], unary) for name, (row, column) in slices.items()}
    tail_y["xb1"] = (binary_column, xb1_y + xb1["tails"][0][1], xb1)
    tail_y["xb0"] = (binary_column, xb0_y - xb0["tails"][0][1], xb0)
    for name, (column, y, info) in tail_y.items():
        x = tails[f"{name}_tail"]
        vias = [column_x(column) + info["slice_x"] + via_x for via_x, _ in info["tails"]] + [x]
        hline("Metal2", min(vias) - 0.145, max(vias) + 0.145, y, 0.29)
        draw.via(canvas, x, y, "Metal1", "Metal4", pads=PAD)
        vline("Metal4", x, drop_y - 0.31, y + 0.31)
        draw.via(canvas, x, drop_y, "Metal3", "Metal4", pads={"Metal3": (TAIL_WIDTH, 0.62), "Metal4": PAD["Metal4"]})
        vline("Metal3", x, bottom, drop_y, TAIL_WIDTH)
        draw.metal_pin(canvas, f"{name}_tail", (x - TAIL_WIDTH / 2, bottom, x + TAIL_WIDTH / 2, bottom + PIN_LENGTH),
                       "Metal3")

    # LSB DATA
    for name, y in (("ON1", xb1_y + xb1["d_y"]), ("ON0", xb0_y - xb0["d_y"])):
        x = binary_left + links[name]
        vline("Metal4", x, y - 0.31, top_edge)
        draw.metal_pin(canvas, name, (x - half, top_edge - PIN_LENGTH, x + half, top_edge), "Metal4")

    # PORTS ON THE STRAPS
    draw.metal_pin(canvas, "CLK", (clk_left - half, top_edge - PIN_LENGTH, clk_left + half, top_edge), "Metal4")
    for name in ("VSWH", "VSWL"):
        x1, x2 = left_straps[name]
        draw.metal_pin(canvas, name, (x1, top_edge - PIN_LENGTH, x2, top_edge), "Metal4")
    for name in ("VDDD", "VSS"):
        x1, x2 = left_straps[name]
        draw.metal_pin(canvas, name, (x1, top_edge - PIN_LENGTH, x2, top_edge), "Metal2")
    for name in ("IOUTP", "IOUTN"):
        x1, x2 = right_straps[name]
        draw.metal_pin(canvas, name, (x1, bottom, x2, bottom + PIN_LENGTH), "Metal2")

    # The origin stays at the left edge of column 0, where floorplan.tail_x measures from, rather than move to
    # the corner as in the cells.
    draw.thick_oxide(canvas, ring)
    return canvas, len(slices) + 2


def main():
    options = globals()  # klayout -rd name=value sets these
    sizes_path, sizes = draw.read_sizes(options)
    schematic = options.get("gate_schematic", "cells/local_gate.spice")
    canvas, count = switch_array(sizes, schematic, options.get("top", "switch_array"))
    draw.save(canvas, options, f"switch_array: {count} slices at a column pitch of {floorplan.COLUMN_PITCH} um, "
                               f"from {sizes_path}")


if __name__ == "__main__":
    main()
