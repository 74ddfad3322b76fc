"""Layout of rail_decap from the device table of generators/bias.py."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

COLUMNS = 2           # devices side by side in each bank
DEVICE_GAP = 0.60
TAP_HEIGHT = 1.0
TAP_GAP = 0.80        # active top to the next row's ptap bus
BAR_FROM_TAP = 0.40   # ptap bus to the gate bar's Metal1
BAR_HEIGHT = 0.29
BAR_TO_ACTIVE = 0.26  # gate bar's Metal1 to the strips, M1.b (0.21) and Cnt.e (0.14) with room
SPINE_WIDTH = 0.60    # Metal2 spines of VSWH, VSWL and VSS
SPINE_GAP = 1.50      # bank edge to a spine's centre


# ROW OF ONE BANK
def bank_row(canvas, specs, x, y):
    """Devices side by side from (x, y), the y of their ptap bus, with their joined gate bar.

    Returns the gate bar's Metal1 box and the strips, which the next row's ptap bus will take.
    """
    bar_bottom = y + TAP_HEIGHT + BAR_FROM_TAP
    bar_top = bar_bottom + BAR_HEIGHT
    active_bottom = draw.snap(bar_top + BAR_TO_ACTIVE)
    devices = []
    for spec in specs:
        transistor = draw.device(canvas, "nmosHV", spec.w, spec.l, x, active_bottom, fingers=spec.fingers)
        devices.append(transistor)
        x = transistor.active[2] + DEVICE_GAP

    # gate fingers down to one poly bar, contacted at each finger
    first, last = devices[0].gates[0], devices[-1].gates[-1]
    contact_y = draw.snap((bar_bottom + bar_top) / 2)
    half = draw.CONT / 2
    canvas.rect("GatPoly", (first[0], contact_y - 0.15, last[2], contact_y + 0.15))
    for transistor in devices:
        for gate in transistor.gates:
            canvas.rect("GatPoly", (gate[0], contact_y, gate[2], gate[1]))
            cx = draw.snap(draw.centre(gate)[0])
            canvas.rect("Cont", (cx - half, contact_y - half, cx + half, contact_y + half))
    bar = canvas.rect("Metal1", (first[0], bar_bottom, last[2], bar_top))
    strips = [strip for transistor in devices for strip in transistor.strips]
    return bar, strips, max(transistor.active[3] for transistor in devices), devices[-1].active[2]


# CELL
def rail_decap_layout(sizes, top="rail_decap"):
    generator = draw.generator("bias")
    banks = {"VSWH": [], "VSWL": []}
    for spec in generator.rail_decap_devices(sizes):
        banks[spec.g].append(spec)
    rows = math.ceil(max(len(specs) for specs in banks.values()) / COLUMNS)
    canvas = draw.Canvas(top)
    rect = canvas.rect

    # banks side by side, VSWH on the left, with the VSS spine between them
    high_x = SPINE_GAP
    y, bars, taps = 0.0, {"VSWH": [], "VSWL": []}, []
    low_x = None
    for row in range(rows):
        taps.append(y)
        strips_below, top = [], y
        x = high_x
        for rail in ("VSWH", "VSWL"):
            specs = banks[rail][row * COLUMNS:(row + 1) * COLUMNS]
            if not specs:
                continue
            if rail == "VSWL":
                x = low_x
            bar, strips, row_top, right = bank_row(canvas, specs, x, y)
            bars[rail].append(bar)
            strips_below += strips
            top = max(top, row_top)
            if rail == "VSWH" and low_x is None:
                vss_x = draw.snap(right + SPINE_GAP)
                low_x = draw.snap(vss_x + SPINE_GAP)
        y_next = draw.snap(top + TAP_GAP)

        # strips up to the next row's ptap bus
        for strip in strips_below:
            rect("Metal1", (strip[0], strip[3] - 0.1, strip[2], y_next + 0.1))
        y = y_next
    taps.append(y)
    right_edge = max(bar[2] for bar in bars["VSWL"])
    low_spine = draw.snap(right_edge + SPINE_GAP)
    high_spine = 0.0

    # ptap buses across both banks, each tied to the VSS spine
    buses = []
    for tap_y in taps:
        bus = draw.tap_bus(canvas, "ptap1", high_spine - 0.5, low_spine + 0.5, tap_y, TAP_HEIGHT)
        buses.append(bus)
        draw.via(canvas, vss_x, draw.centre(bus)[1], "Metal1", "Metal2", pads={"Metal2": (SPINE_WIDTH, 0.29)})
    rect("Metal2", (vss_x - SPINE_WIDTH / 2, draw.centre(buses[0])[1], vss_x + SPINE_WIDTH / 2, draw.centre(buses[-1])[1]))

    # gate bars out to their rail's spine
    for rail, spine in (("VSWH", high_spine), ("VSWL", low_spine)):
        for bar in bars[rail]:
            y_bar = draw.centre(bar)[1]
            rect("Metal1", (min(bar[0], spine - 0.2), bar[1], max(bar[2], spine + 0.2), bar[3]))
            draw.via(canvas, spine, y_bar, "Metal1", "Metal2", pads={"Metal1": (0.40, BAR_HEIGHT), "Metal2": (SPINE_WIDTH, 0.29)})
        low, high = draw.centre(bars[rail][0])[1], draw.centre(bars[rail][-1])[1]
        rect("Metal2", (spine - SPINE_WIDTH / 2, low, spine + SPINE_WIDTH / 2, high))

    draw.thick_oxide(canvas, (high_spine - 0.5, 0.0, low_spine + 0.5, taps[-1] + TAP_HEIGHT))

    # ports on the lowest gate bar of each rail and on the lowest ptap bus
    for rail, spine in (("VSWH", high_spine), ("VSWL", low_spine)):
        bar = bars[rail][0]
        draw.pin(canvas, rail, (spine - 0.2, bar[1], spine + 0.2, bar[3]))
    bus = buses[0]
    draw.pin(canvas, "VSS", (vss_x - 0.5, bus[1], vss_x + 0.5, bus[3]))

    draw.to_origin(canvas)
    return canvas


def main():
    options = globals()  # klayout -rd name=value sets these
    sizes_path, sizes = draw.read_sizes(options)
    draw.save(rail_decap_layout(sizes), options, f"rail_decap: from {sizes_path}")


if __name__ == "__main__":
    main()
