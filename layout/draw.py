"""A small drawing library for SG13G2 layouts in KLayout Python.

Run scripts that import it with
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r SCRIPT
so that the kit's PCell library SG13_dev is registered.

All coordinates are in micrometres and are snapped to the 5 nm grid.  A box is a
tuple (x1, y1, x2, y2).  A Canvas holds the layout and its top cell; cv.cell()
makes a piece and cv.place() instances it.  Each function draws into cell
(default: the top cell):

    device        an nmosHV or pmosHV PCell, returned as a Dev with its boxes
    gate_contact  poly extended off the active area, a 0.16 um contact, a Metal1 pad
    contact       one contact with its Metal1 pad (and poly landing)
    via           a stack of vias between two metals, with their landing pads
                  (drawn here rather than with via_stack, to orient the pads)
    wire          a Manhattan wire on one layer, through a list of points
    tap           a ptap1 or ntap1 PCell
    ring          a substrate (ptap) guard ring
    pin           a port: Metal1 pin shape and text label, in the top cell

The devices draw their own ThickGateOx, but gate extensions and taps need one
over them too: the cell that places the pieces draws one over everything.
"""

import klayout.db as db

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
METALS = ["Metal1", "Metal2", "Metal3"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"}

# Rules used by the helpers (um).
CONT = 0.16          # Cnt.a
CONT_POLY = 0.07     # Cnt.d: poly enclosure of a contact
CONT_ACTIV = 0.14    # Cnt.e: contact on poly to Activ
VIA = 0.19           # V1.a, Vn.a
VIA_END = 0.05       # V1.c1, Vn.c1: metal end enclosure of a via
M1_AREA = 0.09       # M1.d


def snap(v):
    return round(round(v / GRID) * GRID, 6)


def dbu(v):
    return int(round(snap(v) * 1000))


def dbox(b):
    x1, y1, x2, y2 = b
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def ubox(b):
    """A db.Box in micrometres."""
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


def centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def grow(b, d, dy=None):
    dy = d if dy is None else dy
    return (b[0] - d, b[1] - dy, b[2] + d, b[3] + dy)


class Canvas:
    """A layout with its top cell."""

    def __init__(self, top):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(top)
        self.layer = {name: self.ly.layer(*ld) for name, ld in LAYERS.items()}
        self._pcells = {}

    def rect(self, layer, b, cell=None):
        (cell or self.top).shapes(self.layer[layer]).insert(dbox(b))
        return b

    def cell(self, name):
        """A new cell for a piece, drawn in its own coordinates."""
        return self.ly.create_cell(name)

    def place(self, cell, x, y, into=None):
        """An instance of cell with its origin at (x, y)."""
        (into or self.top).insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}: is KLAYOUT_PATH set to the kit's klayout folder?")
            self._pcells[key] = cell
        return self._pcells[key]

    def write(self, path):
        self.ly.write(path)


def _boxes(cell, layer):
    out, it = [], cell.begin_shapes_rec(layer)
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


class Dev:
    """A placed transistor: active, gate and source/drain Metal1 strips in um.

    s[0] is the strip at the left (rot 0) or bottom (rot 90), s[1] the other one.
    """

    def __init__(self, kind, w, l, active, gate, strips, rot):
        self.kind, self.w, self.l, self.rot = kind, w, l, rot
        self.active, self.gate, self.s = active, gate, strips

    @property
    def gx(self):
        return centre(self.gate)[0]

    @property
    def gy(self):
        return centre(self.gate)[1]


def um_string(v):
    return f"{snap(v):g}u"


def device(cv, kind, w, l, x, y, rot=0, cell=None):
    """Place an nmosHV or pmosHV of one finger with its active box's lower left at (x, y).

    rot 0: gate poly vertical, current along x.  rot 90: gate poly horizontal,
    current along y, strips at bottom and top.
    """
    into = cell
    pc = cv.pcell(kind, {"w": um_string(w), "l": um_string(l), "ng": 1})
    act = pc.bbox_per_layer(cv.layer["Activ"])
    t = db.Trans(rot // 90, False, 0, 0)
    a = act.transformed(t)
    t = db.Trans(rot // 90, False, dbu(x) - a.left, dbu(y) - a.bottom)
    (into or cv.top).insert(db.CellInstArray(pc.cell_index(), t))
    active = ubox(act.transformed(t))
    gate = ubox(pc.bbox_per_layer(cv.layer["GatPoly"]).transformed(t))
    strips = [ubox(b.transformed(t)) for b in _boxes(pc, cv.layer["Metal1"])]
    strips.sort(key=lambda b: (b[0], b[1]) if rot == 0 else (b[1], b[0]))
    return Dev(kind, w, l, active, gate, strips, rot)


def contact(cv, x, y, pad=(0.21, 0.45), poly=False, cell=None):
    """One contact centred at (x, y) with a Metal1 pad of pad = (width x, height y);
    poly=True adds the poly landing (0.07 around the contact)."""
    x, y = snap(x), snap(y)          # centres on the grid keep squares square
    h = CONT / 2
    cv.rect("Cont", (x - h, y - h, x + h, y + h), cell)
    if poly:
        e = h + CONT_POLY
        cv.rect("GatPoly", (x - e, y - e, x + e, y + e), cell)
    px, py = pad
    return cv.rect("Metal1", (x - px / 2, y - py / 2, x + px / 2, y + py / 2), cell)


def gate_contact(cv, dev, side, at=None, shift=0.0, pad_w=0.21, pad_len=0.45, pad_from=None, cell=None):
    """Extend the gate poly off the active area to a contact and a Metal1 pad.

    side: "bottom"/"top" for rot 0 devices, "left"/"right" for rot 90 ones.
    at: distance from the active edge to the contact's near edge (default Cnt.e).
    shift: moves the contact along the gate's width direction from the gate centre.
    The pad is pad_w wide across the poly and pad_len long along it, starting 0.05
    before the contact's near edge (or at pad_from from the active edge) and running
    away from the active area.  Returns (pad box, contact centre).
    """
    at = CONT_ACTIV if at is None else max(at, CONT_ACTIV)
    if pad_from is not None:
        at = max(at, pad_from + VIA_END)
    a, g = dev.active, dev.gate
    h = CONT / 2
    near = at - VIA_END if pad_from is None else pad_from
    if side in ("bottom", "top"):
        cx = snap(centre(g)[0] + shift)
        sgn = -1 if side == "bottom" else 1
        edge = a[1] if side == "bottom" else a[3]
        cy = snap(edge + sgn * (at + h))
        poly_end = edge + sgn * (at + CONT + CONT_POLY)
        cv.rect("GatPoly", (g[0], edge, g[2], poly_end), cell)
        cv.rect("GatPoly", (cx - h - CONT_POLY, cy - h - CONT_POLY, cx + h + CONT_POLY, cy + h + CONT_POLY), cell)
        cv.rect("Cont", (cx - h, cy - h, cx + h, cy + h), cell)
        p = (cx - pad_w / 2, edge + sgn * near, cx + pad_w / 2, edge + sgn * (near + pad_len))
    else:
        cy = snap(centre(g)[1] + shift)
        sgn = -1 if side == "left" else 1
        edge = a[0] if side == "left" else a[2]
        cx = snap(edge + sgn * (at + h))
        poly_end = edge + sgn * (at + CONT + CONT_POLY)
        cv.rect("GatPoly", (edge, g[1], poly_end, g[3]), cell)
        cv.rect("GatPoly", (cx - h - CONT_POLY, cy - h - CONT_POLY, cx + h + CONT_POLY, cy + h + CONT_POLY), cell)
        cv.rect("Cont", (cx - h, cy - h, cx + h, cy + h), cell)
        p = (edge + sgn * near, cy - pad_w / 2, edge + sgn * (near + pad_len), cy + pad_w / 2)
    p = (min(p[0], p[2]), min(p[1], p[3]), max(p[0], p[2]), max(p[1], p[3]))
    if (p[2] - p[0]) * (p[3] - p[1]) < M1_AREA - 1e-9:
        raise ValueError(f"gate pad {p} is under the Metal1 area of {M1_AREA} um2 (M1.d)")
    cv.rect("Metal1", p, cell)
    return p, (cx, cy)


def via(cv, x, y, bottom="Metal1", top="Metal2", pads=None, size=(0.29, 0.29), cell=None):
    """A stack of vias centred at (x, y) from metal bottom to metal top.

    Every metal gets a landing pad of size (x, y) unless pads names a size for it
    (pads = {"Metal1": (0.21, 0.29)}).  A pad must enclose the via by 0.05 on two
    opposite sides, so 0.29 is the usual long side and 0.21 (Metal1) or 0.20 the
    short one.  Middle pads of a stack need Metal2's area (0.144 um2): give them
    (0.29, 0.50).
    """
    pads = pads or {}
    x, y = snap(x), snap(y)
    i, j = METALS.index(bottom), METALS.index(top)
    h = VIA / 2
    for k in range(i, j + 1):
        m = METALS[k]
        px, py = pads.get(m, (0.29, 0.50) if i < k < j else size)
        cv.rect(m, (x - px / 2, y - py / 2, x + px / 2, y + py / 2), cell)
        if k < j:
            cv.rect(VIAS[(m, METALS[k + 1])], (x - h, y - h, x + h, y + h), cell)
    return (x, y)


def wire(cv, layer, points, w, cell=None):
    """A Manhattan wire of width w through points, with ends extended by w/2."""
    h = w / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment {(x1, y1)} to {(x2, y2)} is not Manhattan")
        boxes.append(cv.rect(layer, (min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h), cell))
    return boxes


def tap(cv, kind, x, y, w=1.0, l=1.0, cell=None):
    """A ptap1 or ntap1 PCell with its active box's lower left at (x, y).  Returns its box."""
    pc = cv.pcell(kind, {"w": um_string(w), "l": um_string(l)})
    act = pc.bbox_per_layer(cv.layer["Activ"])
    t = db.Trans(0, False, dbu(x) - act.left, dbu(y) - act.bottom)
    (cell or cv.top).insert(db.CellInstArray(pc.cell_index(), t))
    return ubox(act.transformed(t))


def ring(cv, inner, width=0.30, pitch=0.5, psd=0.1, cell=None):
    """A ptap guard ring around the box inner: Activ, pSD, contacts and Metal1.

    Returns the Metal1 ring's outer box.
    """
    x1, y1, x2, y2 = inner
    X1, Y1, X2, Y2 = x1 - width, y1 - width, x2 + width, y2 + width
    sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
    for s in sides:
        cv.rect("Activ", s, cell)
        cv.rect("Metal1", s, cell)
    for s in [(X1 - psd, Y1 - psd, X2 + psd, y1 + psd), (X1 - psd, y2 - psd, X2 + psd, Y2 + psd),
              (X1 - psd, y1, x1 + psd, y2), (x2 - psd, y1, X2 + psd, y2)]:
        cv.rect("pSD", s, cell)
    h = CONT / 2
    mid = width / 2

    def row(a, b, fixed, horizontal):
        n = max(1, int((b - a - CONT) // pitch) + 1)
        start = (a + b) / 2 - (n - 1) * pitch / 2
        for i in range(n):
            c = snap(start + i * pitch)
            x, y = (c, snap(fixed)) if horizontal else (snap(fixed), c)
            cv.rect("Cont", (x - h, y - h, x + h, y + h), cell)

    # bottom and top rows run the full length, corners included; sides fill between
    row(X1 + 0.07, X2 - 0.07, Y1 + mid, True)
    row(X1 + 0.07, X2 - 0.07, Y2 - mid, True)
    row(y1 + 0.2, y2 - 0.2, X1 + mid, False)
    row(y1 + 0.2, y2 - 0.2, X2 - mid, False)
    return (X1, Y1, X2, Y2)


def shift(b, dx, dy):
    """A box moved by (dx, dy)."""
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def pin(cv, name, b, text_layer="Metal1.text", pin_layer="Metal1.pin"):
    """A port in the top cell: pin shape over b and a text label at its centre."""
    cv.rect(pin_layer, b)
    x, y = centre(b)
    cv.top.shapes(cv.layer[text_layer]).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))
