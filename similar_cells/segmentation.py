"""Sections 2.2 and 3 of the 12-bit paper: the cost of a split into unary and binary bits."""

import math

LEAST_SEGMENTATION = 0.75   # the paper's optimum share of unary bits, for glitch energy


def decoder_inputs(unary_bits, ways):
    """Split the unary bits over row, column (and height) decoders as evenly as possible, larger parts last."""
    if unary_bits <= 0:
        return []
    base, extra = divmod(unary_bits, ways)
    return [base] * (ways - extra) + [base + 1] * extra


def control_lines(unary_bits, ways):
    """Lines from the thermometer decoders: a k-input decoder drives 2^k - 1 lines (46 for 9 bits in rows and columns, 21 in 3-D)."""
    return sum(2 ** k - 1 for k in decoder_inputs(unary_bits, ways) if k > 0)


def decoder_area(unary_bits, ways):
    """Decoder area in 3-to-7 decoders; one more input doubles a decoder's area and power (the paper's equations 1 to 4)."""
    return sum(2.0 ** (k - 3) for k in decoder_inputs(unary_bits, ways) if k > 0)


def cell_count(bits, unary_bits):
    """Current cells, each with its own latch, driver and switch pair."""
    return 2 ** unary_bits - 1 + (bits - unary_bits)


def dnl_sigma(bits, unary_bits, unit_sigma):
    """Sigma of the worst step, in LSB.

    At the carry into a unary cell, the binary cells (2^b - 1 units) turn off and the cell (2^b units)
    turns on. With no unary bits the worst carry is into the top binary cell, where all 2^N - 1 units change side.
    """
    binary_bits = bits - unary_bits
    switched = 2 ** (binary_bits + 1) - 1 if unary_bits > 0 else 2 ** bits - 1
    return unit_sigma * math.sqrt(switched)


def study(bits, unit_sigma, quantile, slice_area, unit_area, decoder_3to7_area):
    """Area, control lines and DNL spread for every split, in the target's units of area."""
    rows = []
    for unary_bits in range(0, bits + 1):
        cells = cell_count(bits, unary_bits)
        analog = (2 ** bits - 1) * unit_area + cells * slice_area
        rows.append({
            "unary_bits": unary_bits,
            "cells": cells,
            "lines_row_column": control_lines(unary_bits, 2),
            "lines_3d": control_lines(unary_bits, 3),
            "decoder_area_row_column": decoder_area(unary_bits, 2) * decoder_3to7_area,
            "decoder_area_3d": decoder_area(unary_bits, 3) * decoder_3to7_area,
            "analog_area": analog,
            "dnl_lsb": quantile * dnl_sigma(bits, unary_bits, unit_sigma),
        })
    return rows


def choose(rows, bits, dnl_limit):
    """The split of least area with at least the paper's share of unary bits and the DNL within its limit."""
    allowed = [row for row in rows if row["unary_bits"] >= LEAST_SEGMENTATION * bits and row["dnl_lsb"] <= dnl_limit]
    if not allowed:
        raise ValueError("no split meets the segmentation and DNL limits")
    return min(allowed, key=lambda row: (row["analog_area"] + row["decoder_area_row_column"], row["unary_bits"]))
