"""Write the converter, the static code table and the dynamic record of the dac8 stand-in."""

import argparse
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "benches/standin/standin.py"

UNARY_CELLS = 63
PERIOD_NS = 5.0           # 200 MS/s
DATA_DELAY_NS = 0.3       # D changes this long after a rising edge of CLK
EDGE_NS = 0.05
SAMPLES = 64
SINE_CYCLES = 5           # coherent and odd, next to fs / 16 (4 cycles)
CARRIES = [3, 63, 127, 191, 251]  # the lower code of each major carry

CELL_PORTS = "CLK VBIAS VCAS VSWH VSWL VDDD VSS"
BITS = [f"D{k}" for k in range(7, -1, -1)]


def header(what):
    return f"* {what}: written by {GENERATOR}. Do not edit.\n"


def wrapped(words, width=100):
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def bits_of(code):
    """Levels of D7 down to D0."""
    return [(code >> k) & 1 for k in range(7, -1, -1)]


# CONVERTER
def converter():
    rows = " ".join(f"ROW{k}" for k in range(1, 8))
    columns = " ".join(f"COLUMN{k}" for k in range(1, 8))
    text = [header("dac8 stand-in of the decoders, 63 cell_4u, one cell_2u and one unit_cell"),
            f".subckt dac8_standin IOUTP IOUTN {' '.join(BITS)} {CELL_PORTS}",
            "",
            "* DECODERS",
            f"xrows D7 D6 D5 {rows} VDDD VSS row_decoder",
            f"xcolumns D4 D3 D2 {columns} VDDD VSS column_decoder",
            "xdummy D0 D1 on_lsb0 on_lsb1 VDDD VSS dummy_decoder",
            "",
            "* UNARY CELLS",
            "* Cell 8i + j takes row[i], row[i + 1] and column[j], and is on when the six MSBs exceed 8i + j.",
            "* row[0] is VDDD, row[8] is VSS, column[j] is line j + 1 of the column decoder and column[7] is VSS."]
    for k in range(UNARY_CELLS):
        i, j = divmod(k, 8)
        row = "VDDD" if i == 0 else f"ROW{i}"
        row_next = f"ROW{i + 1}" if i < 7 else "VSS"
        column = f"COLUMN{j + 1}" if j < 7 else "VSS"
        text.append(f"xgate{i}{j} {row} {row_next} {column} on{i}{j} VDDD VSS local_gate")
        text.append(f"xunary{i}{j} IOUTP IOUTN on{i}{j} {CELL_PORTS} cell_4u")
    text += ["",
             "* LSB CELLS",
             f"xbinary1 IOUTP IOUTN on_lsb1 {CELL_PORTS} cell_2u",
             f"xbinary0 IOUTP IOUTN on_lsb0 {CELL_PORTS} unit_cell",
             ".ends"]
    return "\n".join(text) + "\n"


# STATIC CODES
def static_codes():
    """The 64 unary codes, the LSB cells alone and the lower code of each major carry, in rising order."""
    return sorted(set(range(0, 256, 4)) | {1, 2} | set(CARRIES))


def static_table(codes):
    pairs = [f"{index}, {code}" for index, code in enumerate(codes)]
    text = [header(f"static code table of {len(codes)} points and its bits"),
            f".csparam last_index={len(codes) - 1}",
            "",
            "* CODE SOURCE",
            "* One dc sweep of vindex steps CODE through the table, so each point starts from the last solution.",
            "vindex INDEX 0 0",
            "bcode CODE 0 v = pwl(v(INDEX),",
            *wrapped([pair + "," for pair in pairs[:-1]] + [pairs[-1] + ")"]),
            "",
            "* BITS",
            ".func bit(code, k) {floor(code / 2**k) - 2*floor(code / 2**(k + 1))}"]
    for k in range(7, -1, -1):
        text.append(f"bbit{k} D{k} 0 v = {{vdd}}*bit(floor(v(CODE) + 0.5), {k})")
    return "\n".join(text) + "\n"


# DYNAMIC RECORD
def sine_codes():
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * SINE_CYCLES * n / SAMPLES)) for n in range(SAMPLES)]


def pwl(levels, value=str):
    """Points of a source at levels[0] from time zero, which takes levels[n] 0.3 ns after the rising edge before period n."""
    points = [f"0 {value(levels[0])}"]
    for n in range(1, len(levels)):
        if levels[n] == levels[n - 1]:
            continue
        start = n * PERIOD_NS - PERIOD_NS / 2 + DATA_DELAY_NS
        points.append(f"{start:.2f}n {value(levels[n - 1])}")
        points.append(f"{start + EDGE_NS:.2f}n {value(levels[n])}")
    return points


def dynamic_record(codes):
    text = [header(f"dynamic record of {len(codes)} samples, {SINE_CYCLES} cycles of a sine at 200 MS/s"),
            "* Sample n sits on D[7:0] from 0.3 ns after the rising edge of CLK at (n - 1/2) periods,",
            "* and the cells take it at the falling edge at n periods. Sample 0 is the operating point.",
            f".csparam samples={len(codes)}",
            "",
            "* CODE",
            "vcode CODE 0 pwl(",
            *wrapped(pwl(codes) + [")"]),
            "",
            "* BITS"]
    per_bit = list(zip(*(bits_of(code) for code in codes)))
    for name, levels in zip(BITS, per_bit):
        text.append(f"vbit{name[1:]} {name} 0 pwl(")
        text.extend(wrapped(pwl(levels, lambda level: "{vdd}" if level else "0") + [")"]))
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE)
    out = parser.parse_args().out
    out.mkdir(parents=True, exist_ok=True)

    files = {
        "converter.spice": converter(),
        "static_codes.spice": static_table(static_codes()),
        "dynamic_record.spice": dynamic_record(sine_codes()),
    }
    for name, text in files.items():
        (out / name).write_text(text)
        print(f"standin: wrote {out / name}")


if __name__ == "__main__":
    main()
