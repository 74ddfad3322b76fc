"""Layout of the current cell of n units from the sizes file, unit_cell for n = 1."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

NMOS, PMOS = "nmosHV", "pmosHV"
RING_WIDTH = 0.30     # guard ring
GAP_RING = 0.60       # guard ring to devices
GAP_STACK = 0.30      # stacked devices of a slice, Activ space 0.21
PAD_LENGTH = 0.60     # slice gate pads off the poly
PAD_FROM = 0.18       # slice gate pads from the active edge, Metal1 space to the strips
SLICE_GAP = 1.00      # slice pitch beyond the device width
TRACK_WIDTH = 0.24    # Metal2 channel tracks
TRACK_PITCH = 0.52
METAL2_WIDTH = 0.29   # tail, gp and gn verticals, VBIAS and VCAS lines
METAL3_WIDTH = 0.40   # VSWH and VSWL rails
COLUMN_GAP = 0.60     # latch and driver columns
ROW_GAP = 0.70        # between pieces, and between rails and device rows


# SOURCE PIECE
def source_piece(canvas, sizes):
    """A unit source at the origin with its cascode finger above, the current flowing upwards.

    The array's source_tile holds four of these side by side, at the pitch of current_cell.
    """
    unit_width, unit_length = sizes["unit"]["w_um"], sizes["unit"]["l_um"]
    cascode_width, cascode_length = sizes["cascode"]["w_um"], sizes["cascode"]["l_um"]
    cell = canvas.cell("source_piece")
    source = draw.device(canvas, NMOS, unit_width, unit_length, 0, 0, rot=90, cell=cell)
    cascode = draw.device(canvas, NMOS, cascode_width, cascode_length, 0, source.active[3] + GAP_STACK, rot=90,
                          cell=cell)

    # node src
    src = canvas.rect("Metal1", (0, source.strips[1][1], min(unit_width, cascode_width), cascode.strips[0][3]), cell)
    info = {"msrc": source, "mcas": cascode, "src": src, "top": cascode.active[3], "right": 0}

    # VBIAS and VCAS gates to Metal2
    for key, transistor in (("vbias", source), ("vcas", cascode)):
        pad, _ = draw.gate_contact(canvas, transistor, "right", pad_width=0.29, pad_length=PAD_LENGTH,
                                   pad_from=PAD_FROM, cell=cell)
        x = pad[2] - 0.145
        draw.via(canvas, x, transistor.gate_y, "Metal1", "Metal2", pads={"Metal2": (0.29, METAL2_WIDTH)}, cell=cell)
        info[key] = (x, transistor.gate_y)
        info["right"] = max(info["right"], pad[2])

    # tail via, raised clear of the VCAS line
    tail_y = cascode.strips[1][1] + 0.23
    draw.via(canvas, 0.30, tail_y, "Metal1", "Metal2", cell=cell)
    info["tail"] = (0.30, tail_y)
    return cell, info


# SWITCH PAIR
def switch_pair(canvas, sizes):
    """The switch finger pair, mswn at the origin and mswp above, sharing the tail."""
    switch_width, switch_length = sizes["switch"]["w_um"], sizes["switch"]["l_um"]
    cell = canvas.cell("switch_pair")
    mswn = draw.device(canvas, NMOS, switch_width, switch_length, 0, 0, rot=90, cell=cell)
    mswp = draw.device(canvas, NMOS, switch_width, switch_length, 0, mswn.active[3] + GAP_STACK, rot=90, cell=cell)

    # tail
    fill = canvas.rect("Metal1", (0, mswn.strips[1][1], switch_width, mswp.strips[0][3]), cell)
    tail_y = (fill[1] + fill[3]) / 2
    draw.via(canvas, 0.30, tail_y, "Metal1", "Metal2", cell=cell)
    info = {"mswn": mswn, "mswp": mswp, "top": mswp.active[3], "tail": (0.30, tail_y), "fill": fill}

    # gate pads
    for key, transistor in (("gn", mswn), ("gp", mswp)):
        pad, _ = draw.gate_contact(canvas, transistor, "right", pad_width=0.21, pad_length=PAD_LENGTH,
                                   pad_from=PAD_FROM, cell=cell)
        info[key] = pad
    return cell, info


# LATCH AND DRIVER
# PMOS (name, left net, right net, gate net), NMOS, sizes table
COLUMNS = [
    (("mckp", "VDDD", "clkb", "CLK"), ("mckn", "VSS", "clkb", "CLK"), "latch"),
    (("mdp1", "VDDD", "ip", "D"), ("mdn1", "VSS", "in", "D"), "latch"),
    (("mdp2", "ip", "qb", "CLK"), ("mdn2", "in", "qb", "clkb"), "latch"),
    (("mfp2", "qb", "bp", "clkb"), ("mfn2", "qb", "bn", "CLK"), "latch"),
    (("mfp1", "bp", "VDDD", "q"), ("mfn1", "bn", "VSS", "q"), "latch"),
    (("mqp", "VDDD", "q", "qb"), ("mqn", "VSS", "q", "qb"), "latch"),
    (("mgpp", "VSWH", "gp", "qb"), ("mgpn", "VSWL", "gp", "qb"), "driver"),
    (("mgnp", "gn", "VSWH", "q"), ("mgnn", "gn", "VSWL", "q"), "driver"),
]


def drive_tables(n):
    """Sizes tables of the latch and driver of a slice of n units, as generators/current_cell.py names them."""
    suffix = "" if n == 1 else f"_{n}u"
    return {"latch": "latch" + suffix, "driver": "driver" + suffix}


def latch_driver(canvas, sizes, n=1):
    """The latch and the driver, an NMOS row on VSS and a PMOS row under VDDD with Metal2 tracks between.

    The origin is at the first column's left active edge and the VSS rail's bottom.
    """
    cell = canvas.cell(f"latch_driver_{n}u")

    def rect(layer, box):
        return canvas.rect(layer, box, cell)

    # rows and tracks
    tables = drive_tables(n)
    dimensions = {key: (sizes[table]["wp_um"], sizes[table]["lp_um"], sizes[table]["wn_um"], sizes[table]["ln_um"])
                  for key, table in tables.items()}
    column_widths = [max(dimensions[key][1], dimensions[key][3]) + 0.68 for _, _, key in COLUMNS]
    nmos_width_max = max(dimensions[key][2] for _, _, key in COLUMNS)
    nmos_top = 1.0 + ROW_GAP + nmos_width_max
    # T5 q, T4 qb, T3 CLK, T2 clkb and T1 CLK, bottom to top
    tracks = {f"T{5 - i}": nmos_top + 0.75 + i * TRACK_PITCH for i in range(5)}
    pmos_bottom = tracks["T1"] + 0.75

    # devices
    column_x, x = [], 0.0
    for width in column_widths:
        column_x.append(x)
        x += width + COLUMN_GAP
    pmos, nmos = [], []
    for (_, _, key), x in zip(COLUMNS, column_x):
        wp, lp, wn, ln = dimensions[key]
        pmos.append(draw.device(canvas, PMOS, wp, lp, x, pmos_bottom, rot=0, cell=cell))
        nmos.append(draw.device(canvas, NMOS, wn, ln, x, nmos_top - wn, rot=0, cell=cell))
    pmos_left, pmos_right = pmos[0].active[0], pmos[-1].active[2]
    pmos_top = max(p.active[3] for p in pmos)
    left, right = pmos_left - 0.62, pmos_right + 0.62

    # shared signal strips
    for row, index in ((pmos, 0), (nmos, 1)):
        for c in range(len(COLUMNS) - 1):
            net = COLUMNS[c][index][2]
            if net == COLUMNS[c + 1][index][1] and net not in ("VDDD", "VSS"):
                a, b = row[c].strips[1], row[c + 1].strips[0]
                rect("Metal1", (a[0], max(a[1], b[1]), b[2], min(a[3], b[3])))

    def vertical(c, side):
        # widened away from the gate to take a via
        a, b = pmos[c].strips[side], nmos[c].strips[side]
        x1, x2 = min(a[0], b[0]), max(a[2], b[2])
        if x2 - x1 < 0.21:
            x1, x2 = (x2 - 0.21, x2) if side == 0 else (x1, x1 + 0.21)
        return rect("Metal1", (x1, b[3] - 0.1, x2, a[1] + 0.1))

    # drains across the channel
    clkb_line = vertical(0, 1)
    q_line = vertical(5, 1)
    vertical(6, 1)  # gp
    vertical(7, 0)  # gn
    qb_x = draw.snap((pmos[2].strips[1][2] + pmos[3].strips[0][0]) / 2)  # qb, between mdp2 and mfp2
    rect("Metal1", (qb_x - 0.105, nmos[2].strips[1][3] - 0.1, qb_x + 0.105, pmos[2].strips[1][1] + 0.1))

    def track_via(x, track):
        draw.via(canvas, x, tracks[track], "Metal1", "Metal2",
                 pads={"Metal1": (0.21, 0.29), "Metal2": (0.29, TRACK_WIDTH)}, cell=cell)
        return x

    def track_line(track, x1, x2):
        y = tracks[track]
        rect("Metal2", (min(x1, x2) - 0.145, y - TRACK_WIDTH / 2, max(x1, x2) + 0.145, y + TRACK_WIDTH / 2))

    def shared_gate(c, names, cy=None):
        # one poly across the channel, one contact and a Metal1 pad through the track vias
        p, n = pmos[c], nmos[c]
        x1, x2 = max(p.gate[0], n.gate[0]), min(p.gate[2], n.gate[2])
        rect("GatPoly", (x1, n.gate[3] - 0.1, x2, p.gate[1] + 0.1))
        x = draw.snap((x1 + x2) / 2)
        ys = [tracks[t] for t in names]
        if cy is None:
            cy = draw.snap((min(ys) + max(ys)) / 2) if len(ys) > 1 else ys[0] - 0.30
        draw.contact(canvas, x, cy, pad=(0.21, 0.45), poly=True, cell=cell)
        low, high = min(ys + [cy - 0.08]) - 0.145, max(ys + [cy + 0.08]) + 0.145
        rect("Metal1", (x - 0.105, low, x + 0.105, high))
        for t in names:
            track_via(x, t)
        return (x - 0.105, min(low, cy - 0.225), x + 0.105, max(high, cy + 0.225)), x

    def split_gate(transistor, side, track):
        # a gate of one row only, its pad running to the track
        edge = transistor.active[1] if side == "bottom" else transistor.active[3]
        pad_length = abs(edge - tracks[track]) - 0.09 + 0.145
        _, (x, _) = draw.gate_contact(canvas, transistor, side, pad_width=0.21, pad_length=pad_length, pad_from=0.09,
                                      cell=cell)
        return track_via(x, track)

    # gates
    clk_pad, clk_x = shared_gate(0, ["T1", "T3"])  # the two CLK branches meet here
    d_pad, _ = shared_gate(1, [], cy=(nmos_top + pmos_bottom) / 2)
    mdp2_x = split_gate(pmos[2], "bottom", "T1")  # CLK
    split_gate(nmos[2], "top", "T2")  # mdn2, clkb
    mfp2_x = split_gate(pmos[3], "bottom", "T2")  # clkb
    mfn2_x = split_gate(nmos[3], "top", "T3")  # CLK
    _, mfp1_x = shared_gate(4, ["T5"])  # q
    shared_gate(5, ["T4"])  # mqp and mqn, qb
    _, mgpp_x = shared_gate(6, ["T4"])  # qb
    _, mgnp_x = shared_gate(7, ["T5"])  # q

    # tracks
    track_line("T1", clk_x, mdp2_x)
    track_line("T2", track_via(draw.centre(clkb_line)[0], "T2"), mfp2_x)
    track_line("T3", clk_x, mfn2_x)
    track_line("T4", track_via(qb_x, "T4"), mgpp_x)
    track_via(draw.centre(q_line)[0], "T5")
    track_line("T5", mfp1_x, mgnp_x)

    # rails, taps, NWell and pSD
    vss, vdd, well_top = draw.supply_rails(canvas, left, right, pmos_left, pmos_right, pmos_bottom, pmos_top, cell)

    # supply strips to the rails
    for c, (pmos_nets, nmos_nets, _) in enumerate(COLUMNS):
        for side in (0, 1):
            if pmos_nets[1 + side] == "VDDD":
                strip = pmos[c].strips[side]
                rect("Metal1", (strip[0], strip[1], strip[2], vdd[1] + 0.1))
            if nmos_nets[1 + side] == "VSS":
                strip = nmos[c].strips[side]
                rect("Metal1", (strip[0], vss[3] - 0.1, strip[2], strip[3]))

    # VSWH and VSWL stacks to Metal3
    driver_pmos_width, driver_nmos_width = dimensions["driver"][0], dimensions["driver"][2]
    vswh_y, vswl_y = pmos_bottom + driver_pmos_width / 2, nmos_top - driver_nmos_width / 2
    for c, side in ((6, 0), (7, 1)):
        for transistor, y in ((pmos[c], vswh_y), (nmos[c], vswl_y)):
            draw.via(canvas, draw.centre(transistor.strips[side])[0], y, "Metal1", "Metal3",
                     pads={"Metal1": (0.21, 0.29), "Metal3": (0.29, METAL3_WIDTH)}, cell=cell)

    # gp and gn vias on the driver NMOS drains
    via_y = nmos_top - driver_nmos_width + 0.145
    gp_x, gn_x = draw.centre(nmos[6].strips[1])[0], draw.centre(nmos[7].strips[0])[0]
    for x in (gp_x, gn_x):
        draw.via(canvas, x, via_y, "Metal1", "Metal2", pads={"Metal1": (0.21, 0.29)}, cell=cell)

    info = {"left": left, "right": right, "vss": vss, "vdd": vdd, "top": well_top, "tracks": tracks,
            "clk": clk_pad, "clk_x": clk_x, "d": d_pad, "vswh": pmos[6].strips[0], "vswl": nmos[6].strips[0],
            "vswh_y": vswh_y, "vswl_y": vswl_y, "gp": (gp_x, via_y), "gn": (gn_x, via_y)}
    return cell, info


# SWITCH SLICE
def switch_slice(canvas, sizes, n, pitch):
    """n switch pairs at the slice pitch, with the latch and driver above them and gp and gn wired down.

    The origin is at the first pair's lower left active corner. Placed at x = 0 over a row of source pieces at
    the same pitch, each pair's tail via sits over its source's, and the latch starts 0.3 um left of their ring.
    """
    cell = canvas.cell(f"switch_slice_{n}u")
    slice_x = [k * pitch for k in range(n)]

    def rect(layer, box):
        return canvas.rect(layer, box, cell)

    # switch pairs
    pair_cell, pair = switch_pair(canvas, sizes)
    for x in slice_x:
        canvas.place(pair_cell, x, 0, into=cell)
    mswn, mswp = pair["mswn"], pair["mswp"]
    tails = [(x + pair["tail"][0], pair["tail"][1]) for x in slice_x]

    # IOUTN, tail and IOUTP bridges
    for a, b in zip(slice_x, slice_x[1:]):
        for box in (mswn.strips[0], pair["fill"], mswp.strips[1]):
            rect("Metal1", (a + box[2] - 0.1, box[1], b + box[0] + 0.1, box[3]))

    # latch and driver
    latch_cell, latch = latch_driver(canvas, sizes, n)
    latch_x = -GAP_RING - RING_WIDTH - 0.3 - latch["left"]
    while any(abs(latch_x + latch[key][0] - t) < 0.65 for key in ("gp", "gn") for t, _ in tails):
        latch_x += 0.1  # gp and gn come down clear of the tails
    latch_y = pair["top"] + ROW_GAP
    canvas.place(latch_cell, latch_x, latch_y, into=cell)

    # gp and gn down to the switch gates
    for key, transistor in (("gp", mswp), ("gn", mswn)):
        x, via_y = latch_x + latch[key][0], latch_y + latch[key][1]
        gate_y = transistor.gate_y
        rect("Metal2", (x - METAL2_WIDTH / 2, gate_y, x + METAL2_WIDTH / 2, via_y))
        pad = pair[key]
        rect("Metal1", (slice_x[0] + pad[0], gate_y - 0.105, max(x + 0.145, slice_x[-1] + pad[2]), gate_y + 0.105))
        draw.via(canvas, x, gate_y, "Metal1", "Metal2", pads={"Metal1": (0.29, 0.21)}, cell=cell)

    def moved(box):
        return draw.shift(box, latch_x, latch_y)

    info = {"tails": tails, "top": latch_y + latch["top"], "ioutp": mswp.strips[1], "ioutn": mswn.strips[0],
            "fill": pair["fill"], "pitch": pitch, "count": n, "gp_x": latch_x + latch["gp"][0],
            "gn_x": latch_x + latch["gn"][0], "clk_x": latch_x + latch["clk_x"],
            "tracks": {track: latch_y + y for track, y in latch["tracks"].items()},
            "left": latch_x + latch["left"], "right": latch_x + latch["right"],
            "vss": moved(latch["vss"]), "vdd": moved(latch["vdd"]), "d": moved(latch["d"]), "clk": moved(latch["clk"]),
            "vswh": moved(latch["vswh"]), "vswl": moved(latch["vswl"]),
            "vswh_y": latch_y + latch["vswh_y"], "vswl_y": latch_y + latch["vswl_y"]}
    return cell, info


# CELL OF N UNITS
def current_cell(sizes, n=1, top="unit_cell"):
    canvas = draw.Canvas(top)
    rect = canvas.rect
    shift = draw.shift
    slice_width = max(sizes["unit"]["w_um"], sizes["cascode"]["w_um"], sizes["switch"]["w_um"])
    pitch = draw.snap(slice_width + SLICE_GAP)
    slice_x = [k * pitch for k in range(n)]

    # sources in the guard ring
    source_cell, source = source_piece(canvas, sizes)
    for x in slice_x:
        canvas.place(source_cell, x, 0)
    inner = (-GAP_RING, -GAP_RING, slice_x[-1] + source["right"] + 0.50, source["top"] + GAP_RING)
    guard = draw.ring(canvas, inner, width=RING_WIDTH)

    # unit source terminals to the ring
    for x in slice_x:
        strip = shift(source["msrc"].strips[0], x, 0)
        rect("Metal1", (strip[0], inner[1] - RING_WIDTH / 2, strip[2], strip[3]))

    # The n source drains are alike, so the extraction can't tell them apart. Their labels give them the
    # schematic's names, which the benches probe.
    for k, x in enumerate(slice_x):
        draw.label(canvas, "src" if n == 1 else f"src{k}", shift(source["src"], x, 0))

    # VBIAS and VCAS lines
    for key, name in (("vbias", "VBIAS"), ("vcas", "VCAS")):
        y = source[key][1]
        x = guard[0] - 0.60
        label = rect("Metal1", (x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        draw.via(canvas, x, y, "Metal1", "Metal2", pads={"Metal2": (0.29, METAL2_WIDTH)})
        rect("Metal2", (x - 0.145, y - METAL2_WIDTH / 2, slice_x[-1] + source[key][0] + 0.145, y + METAL2_WIDTH / 2))
        draw.pin(canvas, name, label)

    # switch slice
    slice_cell, switch = switch_slice(canvas, sizes, n, pitch)
    switch_y = guard[3] + ROW_GAP
    canvas.place(slice_cell, 0, switch_y)

    # tails up to the switch pairs
    for x, y in switch["tails"]:
        rect("Metal2", (x - METAL2_WIDTH / 2, source["tail"][1], x + METAL2_WIDTH / 2, switch_y + y))

    # rails across the cell
    x_min = min(guard[0] - 0.9, switch["left"])
    x_max = max(guard[2] + 0.3, switch["right"])
    vss = shift(switch["vss"], 0, switch_y)
    vdd = shift(switch["vdd"], 0, switch_y)
    rect("Metal1", (x_min, vss[1], x_max, vss[3]))
    rect("Metal1", (x_min, vdd[1], x_max, vdd[3]))
    for y in (switch["vswh_y"], switch["vswl_y"]):
        rect("Metal3", (x_min, switch_y + y - METAL3_WIDTH / 2, x_max, switch_y + y + METAL3_WIDTH / 2))

    # guard ring to the VSS rail
    rect("Metal1", (guard[0], guard[3] - 0.1, guard[0] + RING_WIDTH, vss[1] + 0.1))

    draw.thick_oxide(canvas, (x_min, guard[1], x_max, switch_y + switch["top"]))

    # ports
    draw.pin(canvas, "IOUTP", shift(switch["ioutp"], 0, switch_y))
    draw.pin(canvas, "IOUTN", shift(switch["ioutn"], 0, switch_y))
    draw.pin(canvas, "D", shift(switch["d"], 0, switch_y))
    draw.pin(canvas, "CLK", shift(switch["clk"], 0, switch_y))
    draw.pin(canvas, "VSWH", shift(switch["vswh"], 0, switch_y))
    draw.pin(canvas, "VSWL", shift(switch["vswl"], 0, switch_y))
    draw.rail_pin(canvas, "VDDD", vdd, x_min)
    draw.rail_pin(canvas, "VSS", vss, x_min)

    draw.to_origin(canvas)
    return canvas


def main():
    options = globals()  # klayout -rd name=value sets these
    sizes_path, sizes = draw.read_sizes(options)
    n = int(options.get("n", 1))
    top = options.get("top", "unit_cell" if n == 1 else f"cell_{n}u")
    canvas = current_cell(sizes, n, top)
    unit = sizes["unit"]
    draw.save(canvas, options, f"{top}: n={n}, W_u={unit['w_um']} L_u={unit['l_um']} from {sizes_path}")


if __name__ == "__main__":
    main()
