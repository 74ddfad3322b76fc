"""Drawing helpers for SG13G2 layouts in KLayout Python, in micrometres on the 5 nm grid."""

import importlib.util
import os
import tomllib

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SIZES = "design/dac8.sizes.toml"
GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}

# DESIGN RULES
CONT = 0.16          # Cnt.a
CONT_POLY = 0.07     # Cnt.d, poly enclosure of a contact
CONT_ACTIV = 0.14    # Cnt.e, contact on poly to Activ
VIA = 0.19           # V1.a and Vn.a
VIA_END = 0.05       # V1.c1 and Vn.c1, metal end enclosure of a via
M1_AREA = 0.09       # M1.d, in um2


# UNITS AND BOXES
def snap(value):
    return round(round(value / GRID) * GRID, 6)


def dbu(value):
    return int(round(snap(value) * 1000))


def box_dbu(box):
    x1, y1, x2, y2 = box
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def box_um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def mirrored(box, dx, dy):
    """box of a cell placed upside down at (dx, dy), as Canvas.place with mirror."""
    return (box[0] + dx, dy - box[3], box[2] + dx, dy - box[1])


def um_string(value):
    return f"{snap(value):g}u"


# CANVAS
class Canvas:
    """A layout in the sg13g2 technology with its top cell."""

    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self._pcells = {}

    def rect(self, layer, box, cell=None):
        (cell or self.top).shapes(self.layer[layer]).insert(box_dbu(box))
        return box

    def cell(self, name):
        return self.layout.create_cell(name)

    def place(self, cell, x, y, into=None, mirror=False):
        # mirror turns the cell upside down about its origin before the shift
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, dbu(x), dbu(y))
        (into or self.top).insert(db.CellInstArray(cell.cell_index(), trans))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}: is KLAYOUT_PATH set to the kit's klayout folder?")
            self._pcells[key] = cell
        return self._pcells[key]

    def write(self, path):
        self.layout.write(path)


# DEVICES
class Device:
    """A placed transistor with its active, gate and Metal1 strip boxes.

    strips[0] is the strip at the left for rot 0, or at the bottom for rot 90. gate spans all fingers,
    and gates holds each finger's poly in the order of the strips.
    """

    def __init__(self, kind, w, l, active, gate, strips, rot, gates=None):
        self.kind, self.w, self.l, self.rot = kind, w, l, rot
        self.active, self.gate, self.strips = active, gate, strips
        self.gates = gates or [gate]

    @property
    def gate_x(self):
        return centre(self.gate)[0]

    @property
    def gate_y(self):
        return centre(self.gate)[1]


def _boxes(cell, layer):
    boxes, shapes = [], cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        boxes.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return boxes


def device(canvas, kind, w, l, x, y, rot=0, cell=None, fingers=1):
    """nmosHV or pmosHV with fingers of width w, its active box's lower left at (x, y).

    At rot 0 the gate poly is vertical and the current flows along x. At rot 90 it flows along y.
    """
    pcell = canvas.pcell(kind, {"w": um_string(w * fingers), "l": um_string(l), "ng": fingers})
    active = pcell.bbox_per_layer(canvas.layer["Activ"])
    rotated = active.transformed(db.Trans(rot // 90, False, 0, 0))
    placement = db.Trans(rot // 90, False, dbu(x) - rotated.left, dbu(y) - rotated.bottom)
    (cell or canvas.top).insert(db.CellInstArray(pcell.cell_index(), placement))

    gate = box_um(pcell.bbox_per_layer(canvas.layer["GatPoly"]).transformed(placement))
    strips = [box_um(box.transformed(placement)) for box in _boxes(pcell, canvas.layer["Metal1"])]
    strips.sort(key=lambda box: (box[0], box[1]) if rot == 0 else (box[1], box[0]))
    gates = [box_um(box.transformed(placement)) for box in _boxes(pcell, canvas.layer["GatPoly"])]
    gates.sort(key=lambda box: (box[0], box[1]) if rot == 0 else (box[1], box[0]))
    return Device(kind, w, l, box_um(active.transformed(placement)), gate, strips, rot, gates)


# CONTACTS AND VIAS
def contact(canvas, x, y, pad=(0.21, 0.45), poly=False, cell=None):
    """One contact centred at (x, y) under a Metal1 pad of (width, height), on poly if asked."""
    x, y = snap(x), snap(y)  # centres on the grid keep squares square
    half = CONT / 2
    canvas.rect("Cont", (x - half, y - half, x + half, y + half), cell)
    if poly:
        landing = half + CONT_POLY
        canvas.rect("GatPoly", (x - landing, y - landing, x + landing, y + landing), cell)
    pad_x, pad_y = pad
    return canvas.rect("Metal1", (x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2), cell)


def gate_contact(canvas, transistor, side, at=None, shift=0.0, pad_width=0.21, pad_length=0.45, pad_from=None,
                 cell=None):
    """Extend the gate poly off the active area to a contact and a Metal1 pad.

    side is bottom or top at rot 0, left or right at rot 90. at is the distance from the active edge to the
    contact, and shift moves the contact along the gate from its centre. The pad starts 0.05 before the
    contact, or at pad_from from the active edge, and runs away from the device.
    Returns the pad box and the contact centre.
    """
    at = CONT_ACTIV if at is None else max(at, CONT_ACTIV)
    if pad_from is not None:
        at = max(at, pad_from + VIA_END)
    active, gate = transistor.active, transistor.gate
    half = CONT / 2
    near = at - VIA_END if pad_from is None else pad_from

    if side in ("bottom", "top"):
        sign = -1 if side == "bottom" else 1
        edge = active[1] if side == "bottom" else active[3]
        cx = snap(centre(gate)[0] + shift)
        cy = snap(edge + sign * (at + half))
        extension = (gate[0], edge, gate[2], edge + sign * (at + CONT + CONT_POLY))
        pad = (cx - pad_width / 2, edge + sign * near, cx + pad_width / 2, edge + sign * (near + pad_length))
    else:
        sign = -1 if side == "left" else 1
        edge = active[0] if side == "left" else active[2]
        cx = snap(edge + sign * (at + half))
        cy = snap(centre(gate)[1] + shift)
        extension = (edge, gate[1], edge + sign * (at + CONT + CONT_POLY), gate[3])
        pad = (edge + sign * near, cy - pad_width / 2, edge + sign * (near + pad_length), cy + pad_width / 2)

    # poly and contact
    landing = half + CONT_POLY
    canvas.rect("GatPoly", extension, cell)
    canvas.rect("GatPoly", (cx - landing, cy - landing, cx + landing, cy + landing), cell)
    canvas.rect("Cont", (cx - half, cy - half, cx + half, cy + half), cell)

    # Metal1 pad
    pad = (min(pad[0], pad[2]), min(pad[1], pad[3]), max(pad[0], pad[2]), max(pad[1], pad[3]))
    if (pad[2] - pad[0]) * (pad[3] - pad[1]) < M1_AREA - 1e-9:
        raise ValueError(f"gate pad {pad} is under the Metal1 area of {M1_AREA} um2 (M1.d)")
    canvas.rect("Metal1", pad, cell)
    return pad, (cx, cy)


def via(canvas, x, y, bottom="Metal1", top="Metal2", pads=None, size=(0.29, 0.29), cell=None):
    """A stack of vias centred at (x, y), each metal on a pad of size unless pads gives its own.

    We draw the stack here rather than with the kit's via_stack, so that each pad can lie either way. A pad
    needs 0.05 beyond the via at two opposite ends, so 0.29 is the usual long side, and the short side is
    0.21 on Metal1 and 0.20 above.
    """
    pads = pads or {}
    x, y = snap(x), snap(y)
    first, last = METALS.index(bottom), METALS.index(top)
    half = VIA / 2
    middle = (0.29, 0.50)  # Metal2 area of 0.144 um2
    for k in range(first, last + 1):
        metal = METALS[k]
        pad_x, pad_y = pads.get(metal, middle if first < k < last else size)
        canvas.rect(metal, (x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2), cell)
        if k < last:
            canvas.rect(VIAS[(metal, METALS[k + 1])], (x - half, y - half, x + half, y + half), cell)
    return (x, y)


# WIRES, TAPS AND RINGS
def wire(canvas, layer, points, width, cell=None):
    """A Manhattan wire through points, its ends extended by half its width."""
    half = width / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment {(x1, y1)} to {(x2, y2)} is not Manhattan")
        box = (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        boxes.append(canvas.rect(layer, box, cell))
    return boxes


def tap(canvas, kind, x, y, w=1.0, l=1.0, cell=None):
    """A ptap1 or ntap1 with its active box's lower left at (x, y), returning that box."""
    pcell = canvas.pcell(kind, {"w": um_string(w), "l": um_string(l)})
    active = pcell.bbox_per_layer(canvas.layer["Activ"])
    placement = db.Trans(0, False, dbu(x) - active.left, dbu(y) - active.bottom)
    (cell or canvas.top).insert(db.CellInstArray(pcell.cell_index(), placement))
    return box_um(active.transformed(placement))


def tap_bus(canvas, kind, x1, x2, y, height=1.0):
    """A tap strip from x1 to x2 with its lower edge at y, returning its Metal1 box."""
    active = tap(canvas, kind, x1, y, w=x2 - x1, l=height)
    return (active[0] + 0.23, active[1] + 0.03, active[2] - 0.23, active[3] - 0.03)


def supply_rails(canvas, left, right, pmos_left, pmos_right, pmos_bottom, pmos_top, cell=None, ntaps=True):
    """The VSS rail and its ptaps at y = 0, and the VDDD rail and its ntaps above a PMOS row, in one NWell.

    Without ntaps the rail and the NWell are drawn alone, for a cell whose NWell another cell's ntaps tie.
    Returns the two rails' Metal1 boxes and the top of the NWell.
    """
    # VSS rail and ptaps
    vss = canvas.rect("Metal1", (left, 0.03, right, 0.97), cell)
    x = left + 0.2
    while x + 1.0 <= right - 0.2 + 1e-6:
        tap(canvas, "ptap1", x, 0.0, cell=cell)
        x += 3.0

    # VDDD rail, ntaps and NWell
    # The ntaps sit well inside the NWell, so that their nBuLay stays inside the one that the deck derives
    # from the NWell (NBL.a) and NW.e1 (0.62) holds.
    rail_y = pmos_top + 0.80  # NBL.f, ntap nBuLay 0.5 from P+ Activ
    vdd = canvas.rect("Metal1", (left, rail_y + 0.03, right, rail_y + 0.97), cell)
    x = pmos_left + 0.70
    while ntaps and x + 1.0 <= pmos_right - 0.70 + 1e-6:
        tap(canvas, "ntap1", x, rail_y, cell=cell)
        x += 3.5
    well_top = rail_y + 1.0 + 1.30
    canvas.rect("NWell", (left, pmos_bottom - 0.62, right, well_top), cell)

    # pSD over the PMOS row
    canvas.rect("pSD", (pmos_left - 0.18, pmos_bottom - 0.40, pmos_right + 0.18, pmos_top + 0.40), cell)
    return vss, vdd, well_top


def ring(canvas, inner, width=0.30, pitch=0.5, psd=0.1, cell=None):
    """A ptap guard ring around the box inner, returning its outer box."""
    x1, y1, x2, y2 = inner
    X1, Y1, X2, Y2 = x1 - width, y1 - width, x2 + width, y2 + width

    # active and Metal1
    for side in [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]:
        canvas.rect("Activ", side, cell)
        canvas.rect("Metal1", side, cell)

    # pSD
    for side in [(X1 - psd, Y1 - psd, X2 + psd, y1 + psd), (X1 - psd, y2 - psd, X2 + psd, Y2 + psd),
                 (X1 - psd, y1, x1 + psd, y2), (x2 - psd, y1, X2 + psd, y2)]:
        canvas.rect("pSD", side, cell)

    half = CONT / 2
    middle = width / 2

    def contact_row(low, high, fixed, horizontal):
        n = max(1, int((high - low - CONT) // pitch) + 1)
        first = (low + high) / 2 - (n - 1) * pitch / 2
        for i in range(n):
            along = snap(first + i * pitch)
            x, y = (along, snap(fixed)) if horizontal else (snap(fixed), along)
            canvas.rect("Cont", (x - half, y - half, x + half, y + half), cell)

    # contacts, corners in the bottom and top rows
    contact_row(X1 + 0.07, X2 - 0.07, Y1 + middle, True)
    contact_row(X1 + 0.07, X2 - 0.07, Y2 - middle, True)
    contact_row(y1 + 0.2, y2 - 0.2, X1 + middle, False)
    contact_row(y1 + 0.2, y2 - 0.2, X2 - middle, False)
    return (X1, Y1, X2, Y2)


# PORTS AND NET NAMES
def label(canvas, name, box, text_layer="Metal1.text"):
    """A net name of the top cell at the centre of box, with no pin shape."""
    x, y = centre(box)
    canvas.top.shapes(canvas.layer[text_layer]).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))


def pin(canvas, name, box, text_layer="Metal1.text", pin_layer="Metal1.pin"):
    """A port of the top cell, a pin shape over box and a label at its centre."""
    canvas.rect(pin_layer, box)
    label(canvas, name, box, text_layer)


def metal_pin(canvas, name, box, metal):
    """A port on Metal2, Metal3 or Metal4, with the pin and text layers of that metal."""
    pin(canvas, name, box, text_layer=f"{metal}.text", pin_layer=f"{metal}.pin")


def rail_pin(canvas, name, rail, left):
    """A port 1 um long near the left end of a horizontal rail."""
    pin(canvas, name, (left + 0.1, rail[1], left + 1.1, rail[3]))


# CLOSING STEPS
def thick_oxide(canvas, box):
    # The devices draw their own ThickGateOx, but the gate extensions, gate bars and taps need it too, so one
    # region covers the whole cell.
    canvas.rect("ThickGateOx", grow(box, 0.3))


def to_origin(canvas):
    bbox = canvas.top.bbox()
    canvas.top.transform(db.Trans(-bbox.left, -bbox.bottom))


# OPTIONS AND OUTPUT
def read_sizes(options):
    """The path of the sizes option and the sizes file that it names.

    options are the script's globals, where klayout -rd name=value sets each name.
    """
    path = options.get("sizes", SIZES)
    with open(path, "rb") as f:
        return path, tomllib.load(f)


def generator(name):
    """A module of generators/, loaded by its path, since layout/bias.py bears the name of generators/bias.py."""
    path = os.path.join(os.path.dirname(HERE), "generators", f"{name}.py")
    spec = importlib.util.spec_from_file_location(f"{name}_generator", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def save(canvas, options, summary):
    """Write the GDS to the out option, by default build/gds/TOP.gds, and print its area after summary."""
    out = options.get("out", f"build/gds/{canvas.top.name}.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas.write(out)
    bbox = canvas.top.dbbox()
    print(f"{summary}: {bbox.width():.3f} x {bbox.height():.3f} um = {bbox.width() * bbox.height():.1f} um2 -> {out}")
