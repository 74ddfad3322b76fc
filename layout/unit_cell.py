"""Layout of the current cell of n units (unit_cell for n = 1), from the sizes file.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/unit_cell.py \
        [-rd sizes=design/dac8.sizes.toml] [-rd n=1] [-rd out=build/gds/unit_cell.gds] [-rd top=unit_cell]

The cell is built from three pieces, each its own KLayout cell, which the array
scripts reuse:
  cc_source     one tile piece: a unit source (sg13_hv_nmos, W_u x L_u, gate
                VBIAS) with its cascode finger above it (gate VCAS); current flows
                upwards, so n pieces side by side make the source of n units.
  cc_switch     one switch finger pair: mswn below, mswp above, sources on the
                shared tail, gates gn and gp on the right.
  cc_latch_srd  the latch and the reduced-swing driver: NMOS row on a VSS rail,
                PMOS row in one NWell under a VDDD rail, a channel of Metal2 tracks
                between.
Floorplan, bottom to top: n source pieces inside a ptap guard ring on VSS; n
switch pairs; the latch and driver.  The ring keeps the digital switching on
VDDD apart from the sources.  A cell of n units is an exact n-fold copy of the
unit slice (source piece and switch pair), with one latch and driver.

Wiring: Metal1 in the pieces, Metal2 for VBIAS, VCAS, tail, gp, gn and the
channel tracks, Metal3 for the VSWH and VSWL rails.  Ports are Metal1 text over
Metal1 pin shapes in the top cell.
"""

import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

NM, PM = "nmosHV", "pmosHV"
RING_W = 0.30       # guard ring width
GAP_RING = 0.60     # guard ring to devices
GAP_STACK = 0.30    # between stacked devices of a slice (Activ space 0.21)
PAD_LEN = 0.60      # gate pads of the slice devices: Metal1 length off the poly
PAD_FROM = 0.18     # their start from the active edge (Metal1 space to the strips)
SLICE_GAP = 1.00    # slice pitch = device width + this
TRACK_W = 0.24      # Metal2 channel tracks
TRACK_P = 0.52      # their pitch
M2_W = 0.29         # Metal2 verticals (tail, gp, gn) and lines (VBIAS, VCAS)
M3_W = 0.40         # Metal3 rails VSWH and VSWL
COL_GAP = 0.60      # between columns of the latch and driver
ROW_GAP = 0.70      # between pieces, and between rails and device rows


def load_sizes(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


# ---------------------------------------------------------------------------
# Piece 1: unit source and cascode finger
# ---------------------------------------------------------------------------
def source_piece(cv, S):
    """msrc at the origin (rot 90), mcas above; both gates contacted on the right
    with a Metal1-Metal2 via at the end of the pad.  Returns (cell, info)."""
    wu, lu = S["unit"]["w_um"], S["unit"]["l_um"]
    wc, lc = S["cascode"]["w_um"], S["cascode"]["l_um"]
    cell = cv.cell("cc_source")
    ms = d.device(cv, NM, wu, lu, 0, 0, rot=90, cell=cell)
    mc = d.device(cv, NM, wc, lc, 0, ms.active[3] + GAP_STACK, rot=90, cell=cell)
    # node src: unit drain (top strip) to cascode source (bottom strip)
    cv.rect("Metal1", (0, ms.s[1][1], min(wu, wc), mc.s[0][3]), cell)
    info = {"msrc": ms, "mcas": mc, "top": mc.active[3], "right": 0}
    for key, dv in (("vbias", ms), ("vcas", mc)):
        pad, _ = d.gate_contact(cv, dv, "right", pad_w=0.29, pad_len=PAD_LEN, pad_from=PAD_FROM, cell=cell)
        x = pad[2] - 0.145
        d.via(cv, x, dv.gy, "Metal1", "Metal2", pads={"Metal2": (0.29, M2_W)}, cell=cell)
        info[key] = (x, dv.gy)
        info["right"] = max(info["right"], pad[2])
    # tail: via on the cascode drain, a little above the strip, clear of the VCAS line
    s = mc.s[1]
    ty = s[1] + 0.23
    d.via(cv, 0.30, ty, "Metal1", "Metal2", cell=cell)
    info["tail"] = (0.30, ty)
    return cell, info


# ---------------------------------------------------------------------------
# Piece 2: switch finger pair
# ---------------------------------------------------------------------------
def switch_piece(cv, S):
    """mswn at the origin (rot 90), mswp above, their sources joined (tail) with a
    Metal1-Metal2 via; gate pads on the right.  Returns (cell, info)."""
    ws, ls = S["switch"]["w_um"], S["switch"]["l_um"]
    cell = cv.cell("cc_switch")
    mn = d.device(cv, NM, ws, ls, 0, 0, rot=90, cell=cell)
    mp = d.device(cv, NM, ws, ls, 0, mn.active[3] + GAP_STACK, rot=90, cell=cell)
    fill = cv.rect("Metal1", (0, mn.s[1][1], ws, mp.s[0][3]), cell)
    ty = (fill[1] + fill[3]) / 2
    d.via(cv, 0.30, ty, "Metal1", "Metal2", cell=cell)
    info = {"mswn": mn, "mswp": mp, "top": mp.active[3], "tail": (0.30, ty), "fill": fill}
    for key, dv in (("gn", mn), ("gp", mp)):
        pad, _ = d.gate_contact(cv, dv, "right", pad_w=0.21, pad_len=PAD_LEN, pad_from=PAD_FROM, cell=cell)
        info[key] = pad
    info["right"] = info["gn"][2]
    return cell, info


# ---------------------------------------------------------------------------
# Piece 3: latch and reduced-swing driver
# ---------------------------------------------------------------------------
# columns: P device (name, left net, right net, gate net), N device, sizes key
COLS = [
    (("mckp", "VDDD", "clkb", "CLK"), ("mckn", "VSS", "clkb", "CLK"), "latch"),
    (("mdp1", "VDDD", "ip", "D"), ("mdn1", "VSS", "in", "D"), "latch"),
    (("mdp2", "ip", "qb", "CLK"), ("mdn2", "in", "qb", "clkb"), "latch"),
    (("mfp2", "qb", "bp", "clkb"), ("mfn2", "qb", "bn", "CLK"), "latch"),
    (("mfp1", "bp", "VDDD", "q"), ("mfn1", "bn", "VSS", "q"), "latch"),
    (("mqp", "VDDD", "q", "qb"), ("mqn", "VSS", "q", "qb"), "latch"),
    (("mgpp", "VSWH", "gp", "qb"), ("mgpn", "VSWL", "gp", "qb"), "driver"),
    (("mgnp", "gn", "VSWH", "q"), ("mgnn", "gn", "VSWL", "q"), "driver"),
]


def latch_piece(cv, S):
    """The latch and the driver, origin at the first column's left active edge and
    the VSS rail's bottom.  Channel tracks (Metal2), bottom to top:
    T5 q, T4 qb, T3 CLK (lower branch), T2 clkb, T1 CLK (upper branch); the two
    CLK branches meet on the clock inverter's gate pad.  Returns (cell, info)."""
    cell = cv.cell("cc_latch_srd")
    R = lambda layer, b: cv.rect(layer, b, cell)  # noqa: E731
    size = {k: (S[k]["wp_um"], S[k]["lp_um"], S[k]["wn_um"], S[k]["ln_um"]) for k in ("latch", "driver")}
    colw = [max(size[k][1], size[k][3]) + 0.68 for _, _, k in COLS]
    wn_max = max(size[k][2] for _, _, k in COLS)
    yN = 1.0 + ROW_GAP + wn_max                  # NMOS tops (channel side)
    T = {f"T{5 - i}": yN + 0.75 + i * TRACK_P for i in range(5)}
    yP = T["T1"] + 0.75                          # PMOS bottoms (channel side)

    xs, x = [], 0.0
    for w in colw:
        xs.append(x)
        x += w + COL_GAP
    P, N = [], []
    for (_, _, k), x in zip(COLS, xs):
        wp, lp, wn, ln = size[k]
        P.append(d.device(cv, PM, wp, lp, x, yP, rot=0, cell=cell))
        N.append(d.device(cv, NM, wn, ln, x, yN - wn, rot=0, cell=cell))
    p_left, p_right = P[0].active[0], P[-1].active[2]
    p_top = max(p.active[3] for p in P)
    left, right = p_left - 0.62, p_right + 0.62

    # pSD over the whole PMOS row (fills the gaps between the devices' own)
    R("pSD", (p_left - 0.18, yP - 0.40, p_right + 0.18, p_top + 0.40))

    # adjacent strips on the same signal net, merged in each row
    for row, idx in ((P, 0), (N, 1)):
        for c in range(len(COLS) - 1):
            net = COLS[c][idx][2]
            if net == COLS[c + 1][idx][1] and net not in ("VDDD", "VSS"):
                a, b = row[c].s[1], row[c + 1].s[0]
                R("Metal1", (a[0], max(a[1], b[1]), b[2], min(a[3], b[3])))

    def vertical(c, side):
        """Metal1 across the channel joining a column's P and N strips on one side,
        widened away from the gate to take a via."""
        a, b = P[c].s[side], N[c].s[side]
        x1, x2 = min(a[0], b[0]), max(a[2], b[2])
        if x2 - x1 < 0.21:
            x1, x2 = (x2 - 0.21, x2) if side == 0 else (x1, x1 + 0.21)
        return R("Metal1", (x1, b[3] - 0.1, x2, a[1] + 0.1))

    v_clkb = vertical(0, 1)
    v_q = vertical(5, 1)
    vertical(6, 1)                               # gp
    vertical(7, 0)                               # gn
    gx = d.snap((P[2].s[1][2] + P[3].s[0][0]) / 2)  # qb: in the gap of columns 3 and 4
    R("Metal1", (gx - 0.105, N[2].s[1][3] - 0.1, gx + 0.105, P[2].s[1][1] + 0.1))

    def tvia(x, t):
        d.via(cv, x, T[t], "Metal1", "Metal2", pads={"Metal1": (0.21, 0.29), "Metal2": (0.29, TRACK_W)}, cell=cell)
        return x

    def track(t, x1, x2):
        R("Metal2", (min(x1, x2) - 0.145, T[t] - TRACK_W / 2, max(x1, x2) + 0.145, T[t] + TRACK_W / 2))

    def shared_gate(c, tracks, cy=None):
        """P and N gates joined by poly across the channel, one contact, a Metal1 pad
        through the vias on the named tracks."""
        p, n = P[c], N[c]
        x1, x2 = max(p.gate[0], n.gate[0]), min(p.gate[2], n.gate[2])
        R("GatPoly", (x1, n.gate[3] - 0.1, x2, p.gate[1] + 0.1))
        x = d.snap((x1 + x2) / 2)
        ys = [T[t] for t in tracks]
        if cy is None:
            cy = d.snap((min(ys) + max(ys)) / 2) if len(ys) > 1 else ys[0] - 0.30
        d.contact(cv, x, cy, pad=(0.21, 0.45), poly=True, cell=cell)
        lo, hi = min(ys + [cy - 0.08]) - 0.145, max(ys + [cy + 0.08]) + 0.145
        R("Metal1", (x - 0.105, lo, x + 0.105, hi))
        for t in tracks:
            tvia(x, t)
        return (x - 0.105, min(lo, cy - 0.225), x + 0.105, max(hi, cy + 0.225)), x

    def split_gate(dev, side, t):
        """A gate of one row only: its own contact, a pad down or up to its track."""
        edge = dev.active[1] if side == "bottom" else dev.active[3]
        pad, (x, _) = d.gate_contact(cv, dev, side, pad_w=0.21, pad_len=abs(edge - T[t]) - 0.09 + 0.145,
                                     pad_from=0.09, cell=cell)
        return tvia(x, t)

    clk_pad, x_clk = shared_gate(0, ["T1", "T3"])
    d_pad, _ = shared_gate(1, [], cy=(yN + yP) / 2)
    x3p = split_gate(P[2], "bottom", "T1")       # mdp2: CLK
    split_gate(N[2], "top", "T2")                # mdn2: clkb
    x4p = split_gate(P[3], "bottom", "T2")       # mfp2: clkb
    x4n = split_gate(N[3], "top", "T3")          # mfn2: CLK
    _, x5 = shared_gate(4, ["T5"])               # mfp1, mfn1: q
    shared_gate(5, ["T4"])                       # mqp, mqn: qb
    _, x7 = shared_gate(6, ["T4"])               # driver gp: qb
    _, x8 = shared_gate(7, ["T5"])               # driver gn: q
    track("T1", x_clk, x3p)
    track("T2", tvia(d.centre(v_clkb)[0], "T2"), x4p)
    track("T3", x_clk, x4n)
    track("T4", tvia(gx, "T4"), x7)
    tvia(d.centre(v_q)[0], "T5")
    track("T5", x5, x8)

    # rails with taps; ntaps well inside the NWell, so that their nBuLay lies inside
    # the one that the deck generates from the NWell (NBL.a) and NW.e1 (0.62) holds
    vss = R("Metal1", (left, 0.03, right, 0.97))
    x = left + 0.2
    while x + 1.0 <= right - 0.2 + 1e-6:
        d.tap(cv, "ptap1", x, 0.0, cell=cell)
        x += 3.0
    r0 = p_top + 0.80                            # NBL.f: ntap's nBuLay 0.5 from P+ Activ
    vdd = R("Metal1", (left, r0 + 0.03, right, r0 + 0.97))
    x = p_left + 0.70
    while x + 1.0 <= p_right - 0.70 + 1e-6:
        d.tap(cv, "ntap1", x, r0, cell=cell)
        x += 3.5
    R("NWell", (left, yP - 0.62, right, r0 + 1.0 + 1.30))

    # supply strips to the rails
    for c, (pdef, ndef, _) in enumerate(COLS):
        for side in (0, 1):
            if pdef[1 + side] == "VDDD":
                s = P[c].s[side]
                R("Metal1", (s[0], s[1], s[2], vdd[1] + 0.1))
            if ndef[1 + side] == "VSS":
                s = N[c].s[side]
                R("Metal1", (s[0], vss[3] - 0.1, s[2], s[3]))

    # VSWH, VSWL: via stacks to Metal3 on the driver sources
    wp_d, wn_d = size["driver"][0], size["driver"][2]
    yh, yl = yP + wp_d / 2, yN - wn_d / 2
    for c, side in ((6, 0), (7, 1)):
        for dev, y in ((P[c], yh), (N[c], yl)):
            d.via(cv, d.centre(dev.s[side])[0], y, "Metal1", "Metal3",
                  pads={"Metal1": (0.21, 0.29), "Metal3": (0.29, M3_W)}, cell=cell)
    # gp and gn: Metal1-Metal2 vias at the bottom of the driver NMOS drains
    yv = yN - wn_d + 0.145
    xgp, xgn = d.centre(N[6].s[1])[0], d.centre(N[7].s[0])[0]
    for x in (xgp, xgn):
        d.via(cv, x, yv, "Metal1", "Metal2", pads={"Metal1": (0.21, 0.29)}, cell=cell)

    info = {"left": left, "right": right, "vss": vss, "vdd": vdd, "top": r0 + 1.0 + 1.30,
            "clk": clk_pad, "d": d_pad, "vswh": P[6].s[0], "vswl": N[6].s[0],
            "yh": yh, "yl": yl, "gp": (xgp, yv), "gn": (xgn, yv)}
    return cell, info


# ---------------------------------------------------------------------------
# The cell of n units
# ---------------------------------------------------------------------------
def current_cell(S, n=1, top="unit_cell"):
    cv = d.Canvas(top)
    R = cv.rect
    sh = d.shift
    w_sl = max(S["unit"]["w_um"], S["cascode"]["w_um"], S["switch"]["w_um"])
    pitch = d.snap(w_sl + SLICE_GAP)
    xs = [k * pitch for k in range(n)]

    # sources in the guard ring
    src, si = source_piece(cv, S)
    for x in xs:
        cv.place(src, x, 0)
    inner = (-GAP_RING, -GAP_RING, xs[-1] + si["right"] + 0.50, si["top"] + GAP_RING)
    ring = d.ring(cv, inner, width=RING_W)
    for x in xs:                                 # unit sources' sources to the ring
        s = sh(si["msrc"].s[0], x, 0)
        R("Metal1", (s[0], inner[1] - RING_W / 2, s[2], s[3]))
    for key, name in (("vbias", "VBIAS"), ("vcas", "VCAS")):
        y = si[key][1]
        xl = ring[0] - 0.60
        lab = R("Metal1", (xl - 0.2, y - 0.2, xl + 0.2, y + 0.2))
        d.via(cv, xl, y, "Metal1", "Metal2", pads={"Metal2": (0.29, M2_W)})
        R("Metal2", (xl - 0.145, y - M2_W / 2, xs[-1] + si[key][0] + 0.145, y + M2_W / 2))
        d.pin(cv, name, lab)

    # switch pairs
    sw, wi = switch_piece(cv, S)
    y2 = ring[3] + ROW_GAP
    for x in xs:
        cv.place(sw, x, y2)
        tx = x + si["tail"][0]
        R("Metal2", (tx - M2_W / 2, si["tail"][1], tx + M2_W / 2, y2 + wi["tail"][1]))
    mn, mp = wi["mswn"], wi["mswp"]
    for a, b in zip(xs, xs[1:]):                 # bridges: IOUTN, tail, IOUTP
        for box in (mn.s[0], wi["fill"], mp.s[1]):
            R("Metal1", (a + box[2] - 0.1, y2 + box[1], b + box[0] + 0.1, y2 + box[3]))

    # latch and driver: placed so that gp and gn come down clear of the tails
    lt, li = latch_piece(cv, S)
    tails = [x + si["tail"][0] for x in xs]
    xd = -GAP_RING - RING_W - 0.3 - li["left"]
    while any(abs(xd + li[k][0] - t) < 0.65 for k in ("gp", "gn") for t in tails):
        xd += 0.1
    yd = y2 + wi["top"] + ROW_GAP
    cv.place(lt, xd, yd)
    for key, dv in (("gp", mp), ("gn", mn)):
        x, yv = xd + li[key][0], yd + li[key][1]
        yb = y2 + dv.gy
        R("Metal2", (x - M2_W / 2, yb, x + M2_W / 2, yv))
        pad = wi[key]
        R("Metal1", (xs[0] + pad[0], yb - 0.105, max(x + 0.145, xs[-1] + pad[2]), yb + 0.105))
        d.via(cv, x, yb, "Metal1", "Metal2", pads={"Metal1": (0.29, 0.21)})

    # rails across the whole cell
    x_min = min(ring[0] - 0.9, xd + li["left"])
    x_max = max(ring[2] + 0.3, xd + li["right"])
    vss = sh(li["vss"], xd, yd)
    vdd = sh(li["vdd"], xd, yd)
    R("Metal1", (x_min, vss[1], x_max, vss[3]))
    R("Metal1", (x_min, vdd[1], x_max, vdd[3]))
    for y in (li["yh"], li["yl"]):
        R("Metal3", (x_min, yd + y - M3_W / 2, x_max, yd + y + M3_W / 2))
    # VSS strap: the ring to the latch's VSS rail, on the left
    R("Metal1", (ring[0], ring[3] - 0.1, ring[0] + RING_W, vss[1] + 0.1))
    # one thick-oxide region over everything
    R("ThickGateOx", d.grow((x_min, ring[1], x_max, yd + li["top"]), 0.3))

    # ports
    d.pin(cv, "IOUTP", sh(mp.s[1], xs[0], y2))
    d.pin(cv, "IOUTN", sh(mn.s[0], xs[0], y2))
    d.pin(cv, "D", sh(li["d"], xd, yd))
    d.pin(cv, "CLK", sh(li["clk"], xd, yd))
    d.pin(cv, "VSWH", sh(li["vswh"], xd, yd))
    d.pin(cv, "VSWL", sh(li["vswl"], xd, yd))
    d.pin(cv, "VDDD", (x_min + 0.1, vdd[1], x_min + 1.1, vdd[3]))
    d.pin(cv, "VSS", (x_min + 0.1, vss[1], x_min + 1.1, vss[3]))

    b = cv.top.bbox()                            # lower left corner at the origin
    cv.top.transform(d.db.Trans(-b.left, -b.bottom))
    return cv


def main():
    g = globals()
    sizes = g.get("sizes", "design/dac8.sizes.toml")
    n = int(g.get("n", 1))
    top = g.get("top", "unit_cell" if n == 1 else f"cell_{n}u")
    out = g.get("out", f"build/gds/{top}.gds")
    S = load_sizes(sizes)
    cv = current_cell(S, n, top)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    cv.write(out)
    b = cv.top.dbbox()
    print(f"{top}: n={n}, W_u={S['unit']['w_um']} L_u={S['unit']['l_um']} from {sizes}: "
          f"{b.width():.3f} x {b.height():.3f} um = {b.width() * b.height():.1f} um2 -> {out}")


if __name__ == "__main__":
    main()
