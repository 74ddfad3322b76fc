"""Saturation margins of the unit sources, cascodes and on switches of one current cell in a bench run."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from similar_cells import netlist, spice  # noqa: E402

ON_OUTPUT = "IOUTP"  # the benches hold D high, so IOUTP's switches are on


class BadRun(Exception):
    pass


# INPUTS
def net(name):
    """A net's name without the piece suffix that wire resistance gives it (IOUTP__2 is IOUTP)."""
    return name.split("__")[0].upper()


def roles(path, cell, units):
    """Lower-case names of the cell's unit sources, cascodes and on switches, each exactly units of them."""
    try:
        _, lines = netlist.read(path, cell)
    except FileNotFoundError:
        raise BadRun(f"netlist {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"netlist {path} can't be read: {error}") from None
    except ValueError:
        raise BadRun(f"netlist {path} has no subcircuit {cell}") from None

    found = {"source": [], "cascode": [], "switch": []}
    for words in lines:
        if not words[0].lower().startswith("x") or len(words) < 5:
            continue
        drain, gate, source = net(words[1]), net(words[2]), net(words[3])
        if gate == "VBIAS":
            found["source"].append(words[0].lower())
        elif gate == "VCAS":
            found["cascode"].append(words[0].lower())
        elif ON_OUTPUT in (drain, source):
            found["switch"].append(words[0].lower())
    for role, names in found.items():
        if len(names) != units:
            raise BadRun(f"{cell} in {path} has {len(names)} devices of role {role}, not {units}")
    return found


def model_values(log, instance, quantity):
    """One quantity of each kit transistor directly inside instance, by lower-case device name."""
    try:
        found = spice.transistor_values(log, quantity, instance)
    except ValueError as error:
        raise BadRun(str(error)) from None
    if not found:
        raise BadRun(f"the run log shows no {quantity} of {instance}")
    return found


# FIGURES
def margins(names, vds, vdss):
    """Least V_DS less V_DSsat of each role, in V, and the least of all three."""
    result = {}
    for role, devices in names.items():
        least = math.inf
        for device in devices:
            if device not in vds or device not in vdss:
                raise BadRun(f"the run log shows no vds or vdss of {device}")
            margin = vds[device] - vdss[device]
            # min() passes over a NaN, so a device without a number must stop the run here
            if not math.isfinite(margin):
                raise BadRun(f"{device} has vds {vds[device]} and vdss {vdss[device]}")
            least = min(least, margin)
        result[f"{role}_margin_v"] = least
    result["saturation_margin_v"] = min(result.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--instance", required=True, help="the cell's instance in the deck, such as xdut")
    parser.add_argument("--cell", required=True, help="its subcircuit, such as unit_cell")
    parser.add_argument("--units", required=True, type=int, help="unit sources in the cell")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if not args.run:
            raise BadRun("no run folder, which signoff gives in SIGNOFF_DIR")
        if args.units < 1:
            raise BadRun(f"a cell of {args.units} units")
        names = roles(Path(args.run) / "cells.spice", args.cell, args.units)
        path = Path(args.run) / "run.log"
        try:
            log = path.read_text()
        except FileNotFoundError:
            raise BadRun(f"run log {path} not found") from None
        except (OSError, UnicodeDecodeError) as error:
            raise BadRun(f"run log {path} can't be read: {error}") from None
        instance = args.instance.lower()
        result = margins(names, model_values(log, instance, "vds"), model_values(log, instance, "vdss"))
    except BadRun as error:
        print(f"saturation_post: error: {error}", file=sys.stderr)
        return 1
    return spice.print_figures("saturation_post", result)


if __name__ == "__main__":
    sys.exit(main())
