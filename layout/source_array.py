"""Layout of source_array: 8 x 8 source tiles in a ring of dummy tiles, on a VSS mesh."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import floorplan  # noqa: E402
from unit_cell import source_piece  # noqa: E402

STRIPE = (-2.0, -0.6)   # VSS stripe under a tile row, from the pieces' bottom
TAP = (-1.8, -0.8)      # ptap of the stripe, 0.8 from the source actives
ABOVE_TILE = 0.30       # a tile's highest metal to the next stripe
RISE = 0.555            # xb0's Metal2 route above the tail bars
TRACK_WIDTH = 0.30      # Metal3 tail tracks
LINE_WIDTH = 0.29       # Metal2 VBIAS and VCAS lines
SPINE_WIDTH = 0.30      # Metal3 VBIAS and VCAS spines in channel 0
SPINE_X = (-1.9, 1.9)   # VBIAS and VCAS spines from the left edge of column 0
CHANNEL = 3.0           # VSS Metal1 and Metal3 verticals between tile columns
STRAP = 8.0             # VSS Metal4 and Metal5 straps over the channels
BAND = 6.0              # VSS ring around the dummy tiles
BAND_INNER = 1.5        # part of a band inside the outer channel or stripe line
GUARD = 1.0             # ptap ring in the band
VIA_PITCH = 0.48        # via arrays, 0.19 vias 0.29 apart
ENCLOSURE = 0.06        # metal around a via array
ARRAY_GAP = 0.35        # between two via arrays on one metal
LONE_PAD = 0.50         # length of a lone 0.29 um Metal2 pad, over the 0.144 um2 of M2.d


# VIA ARRAYS
def via_array(canvas, box, bottom, top, cell=None):
    """Vias of every level from bottom to top filling box, whose metals are drawn elsewhere."""
    x1, y1, x2, y2 = draw.grow(box, -ENCLOSURE)
    nx = int((x2 - x1 - draw.VIA) // VIA_PITCH) + 1
    ny = int((y2 - y1 - draw.VIA) // VIA_PITCH) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no via fits in {box}")
    x0 = (x1 + x2) / 2 - (nx - 1) * VIA_PITCH / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * VIA_PITCH / 2
    half = draw.VIA / 2
    first, last = draw.METALS.index(bottom), draw.METALS.index(top)
    for k in range(first, last):
        layer = draw.VIAS[(draw.METALS[k], draw.METALS[k + 1])]
        for i in range(nx):
            for j in range(ny):
                x, y = draw.snap(x0 + i * VIA_PITCH), draw.snap(y0 + j * VIA_PITCH)
                canvas.rect(layer, (x - half, y - half, x + half, y + half), cell)


def stack(canvas, name, width, height, layers):
    """A cell of the metals in layers over a box of width and height centred at its origin, with their vias."""
    cell = canvas.cell(name)
    box = (-width / 2, -height / 2, width / 2, height / 2)
    for layer in layers:
        canvas.rect(layer, box, cell)
    via_array(canvas, box, layers[0], layers[-1], cell)
    return cell


# TILES
class Tiles:
    """The piece and the three tiles: source (four pieces of one cell), binary (xb0, xb1, a dummy) and dummy."""

    def __init__(self, canvas, sizes):
        self.canvas = canvas
        self.piece_pitch = floorplan.piece_pitch(sizes)
        self.piece, self.info = source_piece(canvas, sizes)
        row, column = sizes["floorplan"]["binary_tile"]
        tile_x = column * floorplan.COLUMN_PITCH + floorplan.TILE_X
        self.binary_tracks = {name: x - tile_x for name, x in floorplan.tail_x(sizes).items()
                              if name in ("xb0_tail", "xb1_tail")}
        self.tail_y = self.info["tail"][1]
        self.rise_y = draw.snap(self.tail_y + RISE)
        self.top = self.rise_y + 0.145  # xb0's route, the highest metal of any tile
        self.row_pitch = draw.snap(self.top + ABOVE_TILE - STRIPE[0])
        self.piece_x = [k * self.piece_pitch for k in range(4)]
        self.tail_x = [x + self.info["tail"][0] for x in self.piece_x]
        self.source = self.tile("source_tile", dummies=[])
        self.binary = self.tile("binary_tile", dummies=[3])
        self.dummy = self.tile("dummy_tile", dummies=[0, 1, 2, 3])
        self.route_tails()

    def tile(self, name, dummies):
        canvas, info = self.canvas, self.info
        cell = canvas.cell(name)

        def rect(layer, box):
            canvas.rect(layer, box, cell)

        # pieces
        for x in self.piece_x:
            canvas.place(self.piece, x, 0, into=cell)

        # VSS stripe across the column pitch, with its ptap
        stripe = (-floorplan.TILE_X, STRIPE[0], floorplan.COLUMN_PITCH - floorplan.TILE_X, STRIPE[1])
        rect("Metal1", stripe)
        rect("Metal2", stripe)
        clear = CHANNEL / 2 + ARRAY_GAP  # the channel's crossing has its own vias
        via_array(canvas, (stripe[0] + clear, stripe[1], stripe[2] - clear, stripe[3]), "Metal1", "Metal2", cell)
        tap_right = self.piece_x[-1] + info["right"] + 0.3
        draw.tap(canvas, "ptap1", -0.3, TAP[0], w=tap_right + 0.3, l=TAP[1] - TAP[0], cell=cell)

        # unit source terminals down to the stripe
        width = info["msrc"].strips[0][2]
        for x in self.piece_x:
            rect("Metal1", (x, STRIPE[1] - 0.1, x + width, info["msrc"].strips[0][3]))

        # Dummy pieces tie gate, drain and source to VSS on Metal1 at their right side, where the gate pads
        # already sit.
        drain = info["mcas"].strips[1]
        if len(dummies) == 4:
            self.dummy_bars(cell)
        for k in dummies:
            x = self.piece_x[k]
            pad_left = x + info["vbias"][0] - 0.455
            right = x + info["right"]
            rect("Metal1", (x, STRIPE[1] - 0.1, right, info["msrc"].strips[0][3]))
            rect("Metal1", (pad_left, STRIPE[1] - 0.1, right, drain[3]))
            rect("Metal1", (x + width - 0.3, info["src"][1], right, info["src"][3]))
            rect("Metal1", (x + width - 0.3, drain[1], right, drain[3]))
        return cell

    def dummy_bars(self, cell):
        """Metal2 bars joining a dummy tile's gate and tail pads, which alone would be under the Metal2 area."""
        half = 0.145
        for x, y in (self.info["vbias"], self.info["vcas"], self.info["tail"]):
            self.canvas.rect("Metal2", (x - half, y - half, self.piece_x[-1] + x + half, y + half), cell)

    def route_tails(self):
        """Tail bars on Metal2: the source tile's four tails, and xb1 and xb0 on the binary tile."""
        canvas, y = self.canvas, self.tail_y
        half = 0.145
        canvas.rect("Metal2", (self.tail_x[0] - half, y - half, self.tail_x[3] + half, y + half), self.source)

        # xb1 on pieces 1 and 2, out to its track
        xb1_track = self.binary_tracks["xb1_tail"]
        canvas.rect("Metal2", (self.tail_x[1] - half, y - half, xb1_track + half, y + half), self.binary)

        # xb0 on piece 0, up over the xb1 bar and out to its track
        xb0_track = self.binary_tracks["xb0_tail"]
        canvas.rect("Metal2", (self.tail_x[0] - half, y - half, self.tail_x[0] + half, self.rise_y + half),
                    self.binary)
        canvas.rect("Metal2", (self.tail_x[0] - half, self.rise_y - half, xb0_track + half, self.rise_y + half),
                    self.binary)

        # the dummy's pads, lengthened to the Metal2 area
        x = self.piece_x[3]
        for key in ("vbias", "vcas"):
            pad_x, pad_y = self.info[key]
            canvas.rect("Metal2", (x + pad_x - half, pad_y - LONE_PAD / 2, x + pad_x + half, pad_y + LONE_PAD / 2),
                        self.binary)
        canvas.rect("Metal2", (self.tail_x[3] - half, y - half, self.tail_x[3] - half + LONE_PAD, y + half),
                    self.binary)


# ARRAY
def source_array(sizes):
    canvas = draw.Canvas("source_array")
    rect = canvas.rect
    tiles = Tiles(canvas, sizes)
    info = tiles.info
    side = sizes["floorplan"]["side"]
    pitch, row_pitch = floorplan.COLUMN_PITCH, tiles.row_pitch
    placed = floorplan.tiles(sizes)
    tail_x = floorplan.tail_x(sizes)
    binary = tuple(sizes["floorplan"]["binary_tile"])

    # outline: the grid, its dummy ring and the VSS band around them
    left, right = -pitch + BAND_INNER - BAND, (side + 1) * pitch - BAND_INNER + BAND
    bottom = -row_pitch + STRIPE[0] - BAND
    top = (side + 1) * row_pitch + STRIPE[0] + BAND

    # tiles
    for row in range(-1, side + 1):
        for column in range(-1, side + 1):
            if row in (-1, side) or column in (-1, side):
                tile = tiles.dummy
            elif (row, column) == binary:
                tile = tiles.binary
            else:
                tile = tiles.source
            canvas.place(tile, column * pitch + floorplan.TILE_X, row * row_pitch)

    # tail tracks from each tile to the top edge
    for name, x in tail_x.items():
        cell = name[:-len("_tail")]
        row = placed[cell][0]
        y = row * row_pitch + (tiles.rise_y if cell == "xb0" else tiles.tail_y)
        draw.via(canvas, x, y, "Metal2", "Metal3", pads={"Metal2": (0.29, 0.29), "Metal3": (TRACK_WIDTH, 0.29)})
        rect("Metal3", (x - TRACK_WIDTH / 2, y - 0.145, x + TRACK_WIDTH / 2, top))
        draw.pin(canvas, name, (x - TRACK_WIDTH / 2, top - 1.0, x + TRACK_WIDTH / 2, top),
                 text_layer="Metal3.text", pin_layer="Metal3.pin")

    # VBIAS and VCAS lines along each row, from their spines in channel 0
    last_piece = (side - 1) * pitch + floorplan.TILE_X + tiles.piece_x[-1]
    binary_last = binary[1] * pitch + floorplan.TILE_X + tiles.piece_x[2]  # short of the binary tile's dummy
    for name, key, spine_x in (("VBIAS", "vbias", SPINE_X[0]), ("VCAS", "vcas", SPINE_X[1])):
        high = 0
        for row in range(side):
            y = row * row_pitch + info[key][1]
            end = (binary_last if row == binary[0] else last_piece) + info[key][0]
            rect("Metal2", (spine_x - 0.145, y - LINE_WIDTH / 2, end + 0.145, y + LINE_WIDTH / 2))
            draw.via(canvas, spine_x, y, "Metal2", "Metal3", pads={"Metal3": (SPINE_WIDTH, 0.29)})
            high = max(high, y)
        rect("Metal3", (spine_x - SPINE_WIDTH / 2, bottom, spine_x + SPINE_WIDTH / 2, high + 0.145))
        draw.pin(canvas, name, (spine_x - SPINE_WIDTH / 2, bottom, spine_x + SPINE_WIDTH / 2, bottom + 1.0),
                 text_layer="Metal3.text", pin_layer="Metal3.pin")

    # VSS channels and straps between the tile columns, joined to every stripe
    stripe_height = STRIPE[1] - STRIPE[0]
    crossing = stack(canvas, "vss_crossing", CHANNEL, stripe_height, ["Metal1", "Metal2", "Metal3", "Metal4"])
    strap_vias = stack(canvas, "vss_strap_vias", STRAP, stripe_height, ["Metal4", "Metal5"])
    band_bottom_top = -row_pitch + STRIPE[0]
    band_top_bottom = (side + 1) * row_pitch + STRIPE[0]
    for column in range(0, side + 1):
        x = column * pitch
        for layer in ("Metal1", "Metal3"):
            rect(layer, (x - CHANNEL / 2, band_bottom_top, x + CHANNEL / 2, band_top_bottom))
        for row in range(-1, side + 1):
            y = row * row_pitch + (STRIPE[0] + STRIPE[1]) / 2
            canvas.place(crossing, x, y)
    for column in range(-1, side + 2):
        x = column * pitch
        for layer in ("Metal4", "Metal5"):
            rect(layer, (max(left, x - STRAP / 2), bottom, min(right, x + STRAP / 2), top))
        if column in (-1, side + 1):
            continue  # the band's own vias join these
        for row in range(-1, side + 1):
            y = row * row_pitch + (STRIPE[0] + STRIPE[1]) / 2
            canvas.place(strap_vias, x, y)

    # VSS band, its via arrays clear of the stripes' and of each other in the corners
    band = {
        "bottom": (left, bottom, right, band_bottom_top),
        "top": (left, band_top_bottom, right, top),
        "left": (left, bottom, -pitch + BAND_INNER, top),
        "right": ((side + 1) * pitch - BAND_INNER, bottom, right, top),
    }
    spine_cuts = [(x - SPINE_WIDTH / 2 - 0.3, x + SPINE_WIDTH / 2 + 0.3) for x in SPINE_X]
    for side_name, box in band.items():
        for layer in ("Metal1", "Metal2", "Metal4", "Metal5"):
            rect(layer, box)
        if side_name == "top":
            continue  # the tail tracks cross it on Metal3
        pieces = [box]
        if side_name == "bottom":
            cuts = [box[0]] + [x for cut in spine_cuts for x in cut] + [box[2]]
            pieces = [(cuts[k], box[1], cuts[k + 1], box[3]) for k in range(0, len(cuts), 2)]
        for piece in pieces:
            rect("Metal3", piece)
            if side_name in ("left", "right"):
                piece = (piece[0], band_bottom_top, piece[2], band_top_bottom)
            via_array(canvas, draw.grow(piece, -ARRAY_GAP), "Metal1", "Metal5")
    for column in range(0, side + 1):
        x = column * pitch
        landing = rect("Metal3", (x - CHANNEL / 2, band["top"][1], x + CHANNEL / 2, band["top"][3]))
        via_array(canvas, draw.grow(landing, -ARRAY_GAP), "Metal1", "Metal5")

    # ptap ring in the band
    guard_inner = draw.grow((left, bottom, right, top), -(BAND - BAND_INNER) / 2 - GUARD / 2)
    draw.ring(canvas, guard_inner, width=GUARD)

    draw.thick_oxide(canvas, (left, bottom, right, top))

    # VSS port over the bottom band
    draw.pin(canvas, "VSS", band["bottom"], text_layer="Metal5.text", pin_layer="Metal5.pin")
    return canvas, tiles


def main():
    options = globals()  # klayout -rd name=value sets these
    sizes_path, sizes = draw.read_sizes(options)
    canvas, tiles = source_array(sizes)
    draw.save(canvas, options, f"source_array: column pitch {floorplan.COLUMN_PITCH}, row pitch "
              f"{tiles.row_pitch} um, from {sizes_path}")


if __name__ == "__main__":
    main()
