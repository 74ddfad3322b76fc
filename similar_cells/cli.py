import argparse
import sys

from . import process, sizing
from .kit import SizingError

BLOCKS = {"dac8": ("design/dac8.target.toml", "design/dac8.sizes.toml")}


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

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "process":
            seconds = process.write(arguments.kit, arguments.output, arguments.work)
            print(f"wrote {arguments.output} in {seconds:.1f} s")
        else:
            target, output = BLOCKS[arguments.block]
            target = arguments.target or target
            output = arguments.output or output
            sizes, seconds = sizing.size(target, arguments.process)
            sizing.write(sizes, output)
            unit = sizes["unit"]
            print(f"unit source W = {unit['w_um']} um, L = {unit['l_um']} um, "
                  f"sigma_I/I = {sizes['predicted'][sizes['spread']['sizing_corner']]['gm_id']:.4%} at {sizes['spread']['sizing_corner']} (gm/ID form)")
            print(f"wrote {output} in {seconds:.2f} s")
    except SizingError as error:
        print(f"similar-cells: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
