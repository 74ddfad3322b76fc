"""Layout of dac8, the whole converter, from the built layouts of its signed-off cells."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import draw  # noqa: E402
import floorplan  # noqa: E402
import switch_array  # noqa: E402
from source_array import via_array  # noqa: E402

GDS = "build/gds"
LINE = 0.24              # Metal3 and Metal4 signal lines
TRACK_PITCH = 0.60       # line tracks between the switch array and the decoders
TAIL_WIDTH = 0.30        # Metal3 tails, as both arrays draw them
PAD = {"Metal1": (0.26, 0.45), "Metal2": (0.50, 0.29), "Metal3": (LINE, 0.62), "Metal4": (LINE, 0.62)}
SUPPLY = 0.80            # Metal3 supply lines over the switch array
COLUMN = 1.00            # Metal4 columns of VDDA, and of the lines under the source array
SUPPLY_COLUMN = 2.50     # Metal4 columns of VSWH, VSWL, VDDD and VSS
DECAP_LINE = 3.00        # Metal3 lines from rail_decap's spines to the columns
RETURN = 2.50            # Metal3 and Metal5 return of the rail followers from the bias block's VSS to the pin
REFERENCE = 1.00         # Metal3 and Metal4 line from the IREF diode's VSSREF to the source array's band
PIN_LENGTH = 0.50

# FLOORPLAN
# Heights in um from the source array's origin, the left edge of physical column 0.
SWITCH_Y = 104.0         # the switch array's origin, with the guard bar between the arrays
GUARD = (100.20, 101.40)   # ptap bar between the arrays
LEFT = -52.0             # right edge of the bias block and rail_decap, left edge of the supply columns
DECAP_Y = 156.0          # rail_decap high beside the switch array, so that its lines meet the columns near the top
BOTTOM = -23.0           # tile edge under the VBIAS and VCAS lines
VBIAS_Y, VCAS_Y = -20.5, -21.5
DECODER_X = {"rows": 2.5, "columns": 50.0, "dummy": 100.0}
DECAP_LINES = {"VSWH": 180.0, "VSWL": 184.0, "VSS": 188.0}   # in rail_decap's own frame
COLUMNS = {"VDDA": -50.0, "VBIAS": -48.5, "VCAS": -47.5, "VSWL": -45.0, "VSWH": -41.5, "VDDD": -38.0,
           "VSS": -34.5, "VSSREF": -28.0}
RETURN_X = (-32.9, -30.4)  # the followers' return down to the bottom edge, on Metal5

# FILL
# Each filler layer takes squares of size at pitch, kept away from the drawn layers named, by the distance
# given, and from the tile's edge. The squares sit on the filler datatype 22, which the density rules count.
FILL_EDGE = 1.0
FILL = {
    "Activ": (3.4, 5.0, {(1, 0): 1.0, (5, 0): 1.2, (6, 0): 1.2, (31, 0): 1.2, (44, 0): 0.5, (14, 0): 0.5}),
    "Metal1": (3.8, 4.8, {(8, 0): 0.5}),
    "Metal2": (3.6, 5.0, {(10, 0): 0.6}),
    "Metal3": (3.6, 5.0, {(30, 0): 0.6}),
    "Metal4": (3.6, 5.0, {(50, 0): 0.6}),
    "Metal5": (3.6, 5.0, {(67, 0): 0.6}),
    "TopMetal1": (6.0, 9.5, {}),
    "TopMetal2": (6.0, 9.5, {}),
}
FILLER = {"Activ": (1, 22), "Metal1": (8, 22), "Metal2": (10, 22), "Metal3": (30, 22), "Metal4": (50, 22),
          "Metal5": (67, 22), "TopMetal1": (126, 22), "TopMetal2": (134, 22)}

# Output strips of the decoders take their stacks above their Metal2 tracks, at these heights.
OUTPUT_Y = {"rows": 7.40, "columns": 7.20, "dummy": 5.55}


# CELLS
class Blocks:
    """The signed-off cells read from their GDS into one layout, each with its pins."""

    def __init__(self, canvas, folder):
        self.canvas, self.folder = canvas, folder
        self.options = db.LoadLayoutOptions()
        self.options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        self.cells, self.pins = {}, {}

    def read(self, name):
        path = os.path.join(self.folder, f"{name}.gds")
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path} not found: run make layout for the cells first")
        layout = self.canvas.layout
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path, self.options)
        found = [cell for cell in layout.each_cell() if cell.cell_index() not in before and cell.name == name]
        if len(found) != 1:
            raise ValueError(f"{path} has no top cell {name}")
        cell = found[0]
        self.cells[name] = cell
        self.pins[name] = pins(layout, cell)
        return cell


def pins(layout, cell):
    """{port: (x, y)} of the labels in cell."""
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    return found


def via_under(layout, cell, x, y, reach=0.3):
    """Centre of a Via1 in cell within reach of (x, y), or None."""
    probe = db.Box(draw.dbu(x - reach), draw.dbu(y - reach), draw.dbu(x + reach), draw.dbu(y + reach))
    shapes = cell.begin_shapes_rec_overlapping(layout.layer(*draw.LAYERS["Via1"]), probe)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        return draw.centre(draw.box_um(box))
    return None


def place(canvas, cell, x, y, flip=False):
    # flip mirrors the cell about its y axis, so that its left edge faces right
    trans = db.Trans(db.Trans.M90 if flip else db.Trans.R0, draw.dbu(x), draw.dbu(y))
    canvas.top.insert(db.CellInstArray(cell.cell_index(), trans))


def bbox(cell):
    return draw.box_um(cell.bbox())


# ROUTING
def hline(canvas, layer, x1, x2, y, width=LINE):
    return canvas.rect(layer, (min(x1, x2), y - width / 2, max(x1, x2), y + width / 2))


def vline(canvas, layer, x, y1, y2, width=LINE):
    return canvas.rect(layer, (x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))


def via_block(canvas, box, bottom, top):
    """Via arrays from bottom to top over box, with the metals between them."""
    first, last = draw.METALS.index(bottom), draw.METALS.index(top)
    for metal in draw.METALS[first + 1:last]:
        canvas.rect(metal, box)
    via_array(canvas, box, bottom, top)


def check_columns(segments):
    """Raise if two Metal4 segments of different nets come closer than the via pads allow."""
    for k, (net, x, low, high) in enumerate(segments):
        for other, x2, low2, high2 in segments[k + 1:]:
            if net != other and abs(x - x2) < 0.55 and low < high2 + 0.4 and low2 < high + 0.4:
                raise ValueError(f"Metal4 of {net} at x = {x} meets that of {other} at x = {x2}")


def fill(canvas):
    """Filler squares over the free area of every density layer, as instances of one cell per layer."""
    layout, top = canvas.layout, canvas.top
    edge = db.Region(top.bbox()).sized(-draw.dbu(FILL_EDGE))
    for name, (size, pitch, keep) in FILL.items():
        blocked = db.Region()
        for (layer, datatype), distance in keep.items():
            index = layout.find_layer(layer, datatype)
            if index is not None:
                blocked += db.Region(top.begin_shapes_rec(index)).sized(draw.dbu(distance))
        free = edge - blocked.merged()

        # The footprint is the pitch box, so neighbouring squares keep pitch - size apart.
        cell = layout.create_cell(f"fill_{name}")
        margin = draw.dbu((pitch - size) / 2)
        square = draw.dbu(size)
        cell.shapes(layout.layer(*FILLER[name])).insert(db.Box(margin, margin, margin + square, margin + square))
        top.fill_region(free, cell.cell_index(), db.Box(0, 0, draw.dbu(pitch), draw.dbu(pitch)), None)


def reference_ground(canvas, column, port_y, source):
    """VSSREF up its own column and across to the source array's band next to the centre row.

    The line carries the IREF diode's current alone, so the diode's sources stand at the band's potential
    there, near the mean of the array's sources (design review R23). It widens once the VDDD line below has
    ended and turns on via arrays, since a lone via of 9 Ohm would take 0.28 mV of the diode's 31.4 uA.
    """
    half = REFERENCE / 2
    y = draw.snap((source[1] + source[3]) / 2)
    hline(canvas, "Metal3", COLUMNS["VDDD"] + 0.8, column + half, port_y, REFERENCE)
    vline(canvas, "Metal4", column, port_y - half, y + half, REFERENCE)
    hline(canvas, "Metal3", column - half, source[0] + 1.5, y, REFERENCE)
    for turn in (port_y, y):
        via_array(canvas, (column - half, turn - half, column + half, turn + half), "Metal3", "Metal4")


def follower_return(canvas, port_y, band_left):
    """The bias block's VSS on wide lines to the VSS pin, apart from VSSREF and the band next to the sources.

    The rail followers' 2.3 mA returns this way. The block's Metal5 bus runs on from its edge, and a Metal3
    line widens downwards from the port, where VSS has the lowest track. Both join the VSS column and go
    down on Metal5 into the pin's bottom corner.
    """
    top = port_y + LINE / 2
    bus = port_y - bias.TRACK_PITCH / 2
    canvas.rect("Metal5", (LEFT - 0.5, bus, RETURN_X[1], bus + bias.BUS_WIDTH))
    line = (LEFT + 0.05, top - RETURN, RETURN_X[1], top)
    canvas.rect("Metal3", line)
    column = COLUMNS["VSS"]
    via_block(canvas, (column - SUPPLY_COLUMN / 2, line[1], column + SUPPLY_COLUMN / 2, line[3]), "Metal3",
              "Metal4")
    canvas.rect("Metal4", (column - SUPPLY_COLUMN / 2, line[1], column + SUPPLY_COLUMN / 2, line[3]))
    via_block(canvas, (RETURN_X[0], line[1], RETURN_X[1], line[3]), "Metal3", "Metal5")
    canvas.rect("Metal5", (RETURN_X[0], BOTTOM, RETURN_X[1], bus + bias.BUS_WIDTH))
    canvas.rect("Metal5", (RETURN_X[0], BOTTOM, band_left, BOTTOM + RETURN))


def straps(switch_pins):
    """The switch array's left straps, the VSS strap on its right and the output straps, as (x1, x2)."""
    half = switch_array.STRAP_WIDTH / 2

    def strap(name, dx=0.0):
        x = switch_pins[name][0] + dx
        return (x - half, x + half)

    left = {name: strap(name) for name in ("VSWL", "VSWH", "VSS", "VDDD")}
    outputs = {name: strap(name) for name in ("IOUTP", "IOUTN")}
    right_vss = strap("IOUTP", -(switch_array.STRAP_WIDTH + switch_array.STRAP_GAP))
    return left, right_vss, outputs


def dac8(sizes):
    canvas = draw.Canvas("dac8")
    rect = canvas.rect
    blocks = Blocks(canvas, GDS)
    for name in ("source_array", "switch_array", "row_decoder", "column_decoder", "dummy_decoder", "bias_direct",
                 "rail_decap"):
        blocks.read(name)
    cells = blocks.cells

    # ARRAYS
    source = bbox(cells["source_array"])
    switch = bbox(cells["switch_array"])
    place(canvas, cells["source_array"], 0, 0)
    place(canvas, cells["switch_array"], 0, SWITCH_Y)
    switch_top = SWITCH_Y + blocks.pins["switch_array"]["CLK"][1] + PIN_LENGTH / 2
    left_straps, right_vss, outputs = straps(blocks.pins["switch_array"])
    switch_bottom = SWITCH_Y + switch[1]

    # tails straight across the guard bar
    for name, x in floorplan.tail_x(sizes).items():
        vline(canvas, "Metal3", x, source[3] - 1.0, switch_bottom + 0.8, TAIL_WIDTH)

    # Guard bar. Its Metal1 runs down onto the source array's VSS band along the whole width, and the thick
    # oxide joins the two arrays' so that no edge of it lies across the gap.
    band_left, band_right = source[0] + 0.3, source[2] - 0.3
    draw.tap(canvas, "ptap1", band_left, GUARD[0], w=band_right - band_left, l=GUARD[1] - GUARD[0])
    rect("Metal1", (band_left, source[3] - 1.0, band_right, GUARD[0] + 0.5))
    rect("ThickGateOx", (source[0], source[3] - 0.5, source[2], switch_bottom + 0.5))

    # BIAS BLOCK AND RAIL DECOUPLING
    # bias_direct is mirrored, so that its ports face the supply columns.
    bias_y = source[1]
    place(canvas, cells["bias_direct"], LEFT, bias_y, flip=True)
    decap = bbox(cells["rail_decap"])
    decap_x = LEFT - decap[2]
    place(canvas, cells["rail_decap"], decap_x, DECAP_Y)

    # SUPPLY COLUMNS
    columns = []   # (net, x, low, high) of every Metal4 segment
    tops = {"VSWL": switch_top + 1.4, "VSWH": switch_top + 2.6, "VSS": switch_top + 3.8,
            "VDDD": switch_top + 5.0}  # heights of the supply lines over the switch array
    lows = {"VDDA": BOTTOM, "VBIAS": BOTTOM, "VCAS": VCAS_Y}  # the VBIAS column runs on to the IREF pin
    for net, (x, y) in blocks.pins["bias_direct"].items():
        port_x, port_y = LEFT - x, bias_y + y
        column = COLUMNS[net]
        hline(canvas, "Metal3", port_x - 0.145, column + 0.31, port_y)
        if net not in ("VSS", "VSSREF"):  # these two join their columns with via arrays
            draw.via(canvas, column, port_y, "Metal3", "Metal4", pads={"Metal3": (0.62, LINE),
                                                                       "Metal4": PAD["Metal4"]})
        if net == "VSSREF":
            reference_ground(canvas, column, port_y, source)
            columns.append((net, column, port_y, (source[1] + source[3]) / 2))
        elif net in lows:
            vline(canvas, "Metal4", column, port_y + 0.31, lows[net], LINE if net != "VDDA" else COLUMN)
            columns.append((net, column, lows[net], port_y))
        else:
            vline(canvas, "Metal4", column, port_y - 0.31, tops[net] + SUPPLY / 2, SUPPLY_COLUMN)
            columns.append((net, column, port_y, tops[net]))
        if net == "VSS":
            follower_return(canvas, port_y, band_left)

    # VBIAS and VCAS under the source array to its spines
    spines = blocks.pins["source_array"]
    for net, y in (("VBIAS", VBIAS_Y), ("VCAS", VCAS_Y)):
        draw.via(canvas, COLUMNS[net], y, "Metal3", "Metal4", pads={"Metal3": (0.62, TAIL_WIDTH), "Metal4": PAD["Metal4"]})
        spine_x = spines[net][0]
        hline(canvas, "Metal3", COLUMNS[net] - 0.31, spine_x + TAIL_WIDTH / 2, y, TAIL_WIDTH)
        vline(canvas, "Metal3", spine_x, y - TAIL_WIDTH / 2, source[1] + 0.8, TAIL_WIDTH)

    # rail_decap's spines across to the columns
    for net, y in DECAP_LINES.items():
        y = DECAP_Y + y
        x = decap_x + blocks.pins["rail_decap"][net][0]
        half = SUPPLY_COLUMN / 2
        hline(canvas, "Metal3", x - 0.3, COLUMNS[net] + half, y, DECAP_LINE)
        via_array(canvas, (x - 0.3, y - DECAP_LINE / 2, x + 0.3, y + DECAP_LINE / 2), "Metal2", "Metal3")
        via_array(canvas, (COLUMNS[net] - half, y - DECAP_LINE / 2, COLUMNS[net] + half, y + DECAP_LINE / 2),
                  "Metal3", "Metal4")

    # SUPPLY LINES OVER THE SWITCH ARRAY
    # The switch array's left straps run on up to these lines, VSWH and VSWL on Metal4, VSS and VDDD on Metal2.
    for net, y in tops.items():
        column = COLUMNS[net]
        x1, x2 = left_straps[net]
        half = SUPPLY_COLUMN / 2
        hline(canvas, "Metal3", column - half, x2, y, SUPPLY)
        via_array(canvas, (column - half, y - SUPPLY / 2, column + half, y + SUPPLY / 2), "Metal3", "Metal4")
        strap = "Metal4" if net.startswith("VSW") else "Metal2"
        if net != "VDDD":
            rect(strap, (x1, switch_top - 0.5, x2, y + SUPPLY / 2))
        if strap == "Metal4":
            via_array(canvas, (x1, y - SUPPLY / 2, x2, y + SUPPLY / 2), "Metal3", "Metal4")
        else:
            via_array(canvas, (x1, y - SUPPLY / 2, x2, y + SUPPLY / 2), "Metal2", "Metal3")

    # DECODERS
    # Tops on one line, so that their VDDD rails line up under one Metal5 bar.
    lines = [("rows", f"ROW{k}") for k in range(1, 8)] + [("columns", f"COLUMN{k}") for k in range(1, 8)] + \
            [("dummy", "ON0"), ("dummy", "ON1")]
    tracks_bottom = switch_top + 6.0
    decoder_y = tracks_bottom + len(lines) * TRACK_PITCH + 0.6
    names = {"rows": "row_decoder", "columns": "column_decoder", "dummy": "dummy_decoder"}
    top_line = decoder_y + bbox(cells["row_decoder"])[3]
    origin = {}
    for key, name in names.items():
        y = top_line - bbox(cells[name])[3]
        origin[key] = (DECODER_X[key], y)
        place(canvas, cells[name], DECODER_X[key], y)
    tile_top = top_line + 1.0

    # lines from the decoders' outputs to the switch array's pins
    switch_pins = blocks.pins["switch_array"]
    for k, (key, net) in enumerate(lines):
        x0, y0 = origin[key]
        out_x = x0 + blocks.pins[names[key]][net][0]
        out_y = y0 + OUTPUT_Y[key]
        pin_x = switch_pins[net][0]
        y = tracks_bottom + k * TRACK_PITCH
        draw.via(canvas, out_x, out_y, "Metal1", "Metal4", pads=PAD)
        vline(canvas, "Metal4", out_x, out_y + 0.31, y - 0.31)
        draw.via(canvas, out_x, y, "Metal3", "Metal4", pads={"Metal3": (0.62, LINE), "Metal4": PAD["Metal4"]})
        hline(canvas, "Metal3", out_x, pin_x, y)
        draw.via(canvas, pin_x, y, "Metal3", "Metal4", pads={"Metal3": (0.62, LINE), "Metal4": PAD["Metal4"]})
        vline(canvas, "Metal4", pin_x, switch_top - PIN_LENGTH, y + 0.31)
        columns += [(net, out_x, y, out_y), (net, pin_x, switch_top, y)]

    # CLK straight up to the tile's edge
    clk_x = switch_pins["CLK"][0]
    vline(canvas, "Metal4", clk_x, switch_top - PIN_LENGTH, tile_top)
    columns.append(("CLK", clk_x, switch_top, tile_top))
    for net in ("VSWL", "VSWH"):
        x1, x2 = left_straps[net]
        columns.append((net, (x1 + x2) / 2, switch_top, tops[net]))
    check_columns(columns)

    # inputs up to the tile's edge on Metal3
    inputs = [("rows", "A2", "D7"), ("rows", "A1", "D6"), ("rows", "A0", "D5"),
              ("columns", "A2", "D4"), ("columns", "A1", "D3"), ("columns", "A0", "D2"),
              ("dummy", "D0", "D0"), ("dummy", "D1", "D1")]
    pin_boxes = {}
    for key, port, net in inputs:
        x0, y0 = origin[key]
        px, py = blocks.pins[names[key]][port]
        found = via_under(canvas.layout, cells[names[key]], px, py)
        if found is None:
            # an input pad on Metal1 alone, as the dummy decoder's
            x, y = x0 + px, y0 + py
            draw.via(canvas, x, y, "Metal1", "Metal3", pads={"Metal1": (0.21, 0.45), "Metal2": (0.29, 0.50),
                                                             "Metal3": PAD["Metal3"]})
        else:
            # an input pad on Via1 to its Metal2 track, as the row and column decoders'
            x, y = x0 + found[0], y0 + found[1]
            draw.via(canvas, x, y, "Metal2", "Metal3", pads={"Metal2": (0.29, LINE), "Metal3": PAD["Metal3"]})
        vline(canvas, "Metal3", x, y - 0.31, tile_top)
        pin_boxes[net] = ((x - LINE / 2, tile_top - PIN_LENGTH, x + LINE / 2, tile_top), "Metal3")

    # decoder supplies on Metal5
    rails = {}
    for key, name in names.items():
        x0, y0 = origin[key]
        width = bbox(cells[name])[2]
        taken = [blocks.pins[name][port][0] for port in blocks.pins[name]]
        for net in ("VDDD", "VSS"):
            rail_y = y0 + blocks.pins[name][net][1]
            rails.setdefault(net, []).append((x0, x0 + width, rail_y))
            x = 2.5
            while x < width - 0.8:
                if all(abs(x - other) > 1.0 for other in taken):
                    draw.via(canvas, x0 + x, rail_y, "Metal1", "Metal5",
                             pads={"Metal1": (0.29, 0.50), "Metal5": (0.29, 0.50)})
                x += 4.0
    vdd_y = rails["VDDD"][0][2]
    if any(abs(y - vdd_y) > 1e-6 for _, _, y in rails["VDDD"]):
        raise ValueError("the decoders' VDDD rails are not on one line")
    vdd_x1, vdd_x2 = left_straps["VDDD"]
    rect("Metal5", (vdd_x1, vdd_y - 0.45, rails["VDDD"][-1][1], vdd_y + 0.45))
    vss_y = min(y for _, _, y in rails["VSS"])
    rect("Metal5", (rails["VSS"][0][0], vss_y - 0.45, right_vss[1], vss_y + 0.45))
    for x1, x2, y in rails["VSS"]:
        rect("Metal5", (x1, vss_y - 0.45, x2, y + 0.45))

    # VDDD up the left strap to the tile's edge, VSS up the right one to the decoders
    rect("Metal2", (vdd_x1, switch_top - 0.5, vdd_x2, tile_top))
    via_block(canvas, (vdd_x1, vdd_y - 0.45, vdd_x2, vdd_y + 0.45), "Metal2", "Metal5")
    rect("Metal2", (right_vss[0], switch_top - 0.5, right_vss[1], vss_y + 0.45))
    via_block(canvas, (right_vss[0], vss_y - 0.45, right_vss[1], vss_y + 0.45), "Metal2", "Metal5")
    pin_boxes["VDDD"] = ((vdd_x1, tile_top - PIN_LENGTH, vdd_x2, tile_top), "Metal2")

    # outputs up their straps to the tile's edge
    for net, (x1, x2) in outputs.items():
        rect("Metal2", (x1, switch_top - 0.5, x2, tile_top))
        pin_boxes[net] = ((x1, tile_top - PIN_LENGTH, x2, tile_top), "Metal2")

    # PORTS
    pin_boxes["CLK"] = ((clk_x - LINE / 2, tile_top - PIN_LENGTH, clk_x + LINE / 2, tile_top), "Metal4")
    x = COLUMNS["VBIAS"]
    pin_boxes["IREF"] = ((x - LINE / 2, BOTTOM, x + LINE / 2, BOTTOM + PIN_LENGTH), "Metal4")
    x = COLUMNS["VDDA"]
    pin_boxes["VDDA"] = ((x - COLUMN / 2, BOTTOM, x + COLUMN / 2, BOTTOM + PIN_LENGTH), "Metal4")

    # VSS over the source array's VSS band, down to the tile's edge along the band's whole width
    band = (band_left, BOTTOM, band_right, source[1] + 6.3)
    rect("Metal5", band)
    pin_boxes["VSS"] = (band, "Metal5")
    for net, (box, metal) in pin_boxes.items():
        draw.metal_pin(canvas, net, box, metal)

    fill(canvas)
    return canvas


def main():
    options = globals()  # klayout -rd name=value sets these
    sizes_path, sizes = draw.read_sizes(options)
    draw.save(dac8(sizes), options, f"dac8: from {sizes_path}")


if __name__ == "__main__":
    main()
