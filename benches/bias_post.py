"""Figures of the bias bench against the sizes file's targets at the run's corner."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from similar_cells import netlist, spice  # noqa: E402

SIZES = ROOT / "design/dac8.sizes.toml"
PRINTED = ["vbias", "vcas", "vswh", "vswl", "i_unit", "i_vdda", "i_vddd", "vbias_plain", "decap_vswh_pf", "decap_vswl_pf"]
BLOCK = "xbias"  # the bias block's instance in benches/bias.sp


class BadRun(Exception):
    pass


# INPUTS
def read_sizes(path, corner):
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BadRun(f"sizes file {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BadRun(f"sizes file {path} can't be read: {error}") from None
    targets = sizes.get("bias_corner", {})
    if corner not in targets:
        raise BadRun(f"sizes file {path} has no [bias_corner.{corner}], only {', '.join(sorted(targets)) or 'none'}")
    try:
        wanted = {key: targets[corner][key] for key in ("vcas_v", "vswh_v", "vswl_v")}
        wanted["i_ua"] = sizes["unit"]["i_ua"]
        wanted["decoupling_pf"] = sizes["rails"]["decoupling_pf"]
    except KeyError as error:
        raise BadRun(f"sizes file {path} has no {error.args[0]} for the bias bench") from None
    return wanted


def printed_values(log):
    """The last 'name = number' line of each name that the deck prints."""
    found = spice.values(log)
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise BadRun(f"the run log has no {', '.join(missing)}")
    return found


def device_currents(log):
    """Drain currents of the bias block's devices from 'show all : ids', by instance name."""
    try:
        currents = {name: abs(value) for name, value in spice.transistor_values(log, "ids", BLOCK).items()}
    except ValueError as error:
        raise BadRun(str(error)) from None
    if not currents:
        raise BadRun(f"the run log shows no drain current of {BLOCK}")
    return currents


def block_devices(path):
    """Drain and source nets of each device of subcircuit bias, by lower-case instance name."""
    try:
        _, lines = netlist.read(path, "bias")
    except FileNotFoundError:
        raise BadRun(f"netlist {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"netlist {path} can't be read: {error}") from None
    except ValueError:
        lines = []
    devices = {words[0].lower(): {words[1].upper(), words[3].upper()} for words in lines
               if words[0].lower().startswith("x") and len(words) >= 5}
    if not devices:
        raise BadRun("the netlist has no devices in subcircuit bias")
    return devices


# BRANCHES
def branch(devices, currents, wanted):
    """Sum of the drain currents of the devices whose drain and source nets pass the test."""
    total, found = 0.0, False
    for name, nets in devices.items():
        if wanted(nets):
            if name not in currents:
                raise BadRun(f"the run log shows no current of {name}")
            total += currents[name]
            found = True
    if not found:
        raise BadRun("a branch of the bias block has no device in the netlist")
    return total


def branches(devices, currents):
    mirror_outputs = {"PB", "VSWH", "VSWL", "VDDD"}
    return {
        "iref": branch(devices, currents, lambda nets: "IREF" in nets),
        "vcas": branch(devices, currents, lambda nets: "VDDA" in nets),
        "reference": branch(devices, currents, lambda nets: "VDDD" in nets and not (nets - {"VDDD"}) & mirror_outputs),
        "pull_up_vswh": branch(devices, currents, lambda nets: nets == {"VDDD", "VSWH"}),
        "pull_up_vswl": branch(devices, currents, lambda nets: nets == {"VDDD", "VSWL"}),
    }


# FIGURES
def figures(values, currents, devices, wanted):
    unit = wanted["i_ua"] * 1e-6
    flows = branches(devices, currents)
    worst_decap = min(values["decap_vswh_pf"], values["decap_vswl_pf"])
    return {
        "vcas_error_mv": 1000 * abs(values["vcas"] - wanted["vcas_v"]),
        "vswh_error_mv": 1000 * abs(values["vswh"] - wanted["vswh_v"]),
        "vswl_error_mv": 1000 * abs(values["vswl"] - wanted["vswl_v"]),
        "vbias_error_mv": 1000 * abs(values["vbias"] - values["vbias_plain"]),
        "unit_current_error_pct": 100 * abs(values["i_unit"] - unit) / unit,
        "iref_branch_units": flows["iref"] / unit,
        "vcas_branch_units": flows["vcas"] / unit,
        "reference_branch_units": flows["reference"] / unit,
        # IREF's branch carries the bench's 4 I_u by construction, so the worst is taken over the block's own
        "branch_worst_units": max(flows["vcas"], flows["reference"]) / unit,
        "analog_bias_ua": 1e6 * (values["i_vdda"] + flows["iref"]),
        "follower_vswh_ua": 1e6 * flows["pull_up_vswh"],
        "follower_vswl_ua": 1e6 * flows["pull_up_vswl"],
        "vddd_ua": 1e6 * values["i_vddd"],
        "decap_margin_pct": 100 * (worst_decap / wanted["decoupling_pf"] - 1),
    }


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BadRun(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"{what} {path} can't be read: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default $SIGNOFF_CORNER")
    parser.add_argument("--sizes", default=SIZES, type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.run or not args.corner:
            raise BadRun("no run folder or corner, which signoff gives in SIGNOFF_DIR and SIGNOFF_CORNER")
        wanted = read_sizes(args.sizes, args.corner)
        log = read_text(Path(args.run) / "run.log", "run log")
        values = printed_values(log)
        devices = block_devices(Path(args.run) / "cells.spice")
        result = figures(values, device_currents(log), devices, wanted)
    except BadRun as error:
        print(f"bias_post: error: {error}", file=sys.stderr)
        return 1
    return spice.print_figures("bias_post", result)


if __name__ == "__main__":
    sys.exit(main())
