import argparse
import sys

from pathlib import Path

from . import check, cim16, cim16_check, process, sizing
from .kit import SizingError

BLOCKS = {"dac8": ("design/dac8.target.toml", "design/dac8.sizes.toml"),
          "cim16": ("design/cim16.target.toml", "design/cim16.sizes.toml")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="similar-cells", description="Sizes current-steering cells from a linearity target.")
    commands = parser.add_subparsers(dest="command", required=True)

    read = commands.add_parser("process", help="read the kit's mismatch data and sweep its devices in ngspice")
    read.add_argument("--kit", default="ihp-sg13g2")
    read.add_argument("--output", default="design/process.toml")
    read.add_argument("--work", default="build/process", help="run folder for ngspice")

    sized = commands.add_parser("size", help="size a block from its target")
    sized.add_argument("block", choices=sorted(BLOCKS))
    sized.add_argument("--target")
    sized.add_argument("--process", default="design/process.toml")
    sized.add_argument("--output")

    checked = commands.add_parser("check", help="hold every prediction of a block's sizes to its own simulation")
    checked.add_argument("block", choices=sorted(BLOCKS))
    checked.add_argument("--target")
    checked.add_argument("--sizes")
    checked.add_argument("--process", default="design/process.toml")
    checked.add_argument("--cells", default="cells", help="folder of the schematics for dac8's rail step")
    checked.add_argument("--work", help="run folder and report, default build/check/BLOCK")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "process":
            seconds = process.write(arguments.kit, arguments.output, arguments.work)
            print(f"wrote {arguments.output} in {seconds:.1f} s")
        elif arguments.command == "check":
            target, sizes = BLOCKS[arguments.block]
            folder = Path(arguments.work or f"build/check/{arguments.block}")
            if arguments.block == "cim16":
                rows = cim16_check.run_all(arguments.target or target, arguments.sizes or sizes, folder)
            else:
                rows = check.run_all(arguments.target or target, arguments.sizes or sizes, arguments.process, folder, arguments.cells)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "report.md").write_text(check.report(rows, arguments.block))
            unexplained = [row for row in rows if not row.met and not row.reason]
            listed = [row for row in rows if not row.met and row.reason]
            print(f"wrote {folder / 'report.md'}: {len(rows) - len(listed) - len(unexplained)} met, {len(listed)} listed misses, "
                  f"{len(unexplained)} unexplained misses")
            if unexplained:
                return 1
        elif arguments.block == "cim16":
            target, output = BLOCKS[arguments.block]
            output = arguments.output or output
            sizes, seconds = cim16.size(arguments.target or target, arguments.process)
            cim16.write(sizes, output)
            source, mirror, corner = sizes["row_source"], sizes["mirror"], sizes["spread"]["sizing_corner"]
            print(f"row source W = {source['w_um']} um, L = {source['l_um']} um (W/L = {source['aspect']:g}, "
                  f"{source['margin_top_v']:.3f} V above V_DSsat at the top of the range), "
                  f"sigma_I/I = {sizes['predicted'][corner]['gm_id']:.4%} at {corner} and code {sizes['column']['code_low']} (gm/ID form)")
            print(f"mirror unit W = {mirror['w_um']:g} um in {mirror['fingers']} fingers, L = {mirror['l_um']:g} um, "
                  f"{min(mirror['input_margin_v'], mirror['output_margin_v']):.3f} V above V_SDsat at code {mirror['code_checked']:g}")
            print(f"wrote {output} in {seconds:.2f} s")
        else:
            target, output = BLOCKS[arguments.block]
            target = arguments.target or target
            output = arguments.output or output
            sizes, seconds = sizing.size(target, arguments.process)
            sizing.write(sizes, output)
            unit = sizes["unit"]
            print(f"unit source W = {unit['w_um']} um, L = {unit['l_um']} um, "
                  f"sigma_I/I = {sizes['predicted'][sizes['spread']['sizing_corner']]['gm_id']:.4%} at {sizes['spread']['sizing_corner']} (gm/ID form)")
            chosen = sizes["segmentation"]
            print(f"split: {chosen['target_unary_bits']} unary bits in the target, {chosen['chosen_unary_bits']} from the cost study "
                  f"({chosen['reason']}); {chosen['lines_row_column']} control lines in rows and columns, {chosen['lines_3d']} in 3-D")
            print(f"wrote {output} in {seconds:.2f} s")
    except SizingError as error:
        print(f"similar-cells: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
