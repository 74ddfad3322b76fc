import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class SizingError(Exception):
    """A target, kit or sizes file that the tool can't use."""


KITS = {"ihp-sg13g2"}
DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

# Model ranges of the kit's HV devices, from the head of cornerMOShv.lib
LENGTH_RANGE_UM = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
WIDTH_RANGE_UM = {"sg13_hv_nmos": (0.30, 10.0), "sg13_hv_pmos": (0.30, 10.0)}
GRID_UM = 0.005


@dataclass
class Mismatch:
    """Single-device mismatch coefficients of one device, as the kit draws them."""

    device: str
    a_vt_mv_um: float    # sigma of V_T is a_vt / sqrt(W L)
    a_beta_pct_um: float  # sigma of beta over beta is a_beta / sqrt(W L)
    sigma_w_nm: float    # absolute spread of the drawn width
    sigma_l_nm: float    # absolute spread of the drawn length


def kit_root(kit):
    if kit not in KITS:
        raise SizingError(f"kit {kit} is not supported; the tool knows {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(root, kit)
    if not path.is_dir():
        raise SizingError(f"kit {kit} is not installed under {root}")
    return path


def model_folder(kit):
    folder = kit_root(kit) / "libs.tech/ngspice/models"
    if not (folder / "cornerMOShv.lib").is_file():
        raise SizingError(f"{folder} has no cornerMOShv.lib")
    return folder


def read_mismatch(kit, device):
    """Read a device's mismatch coefficients from the kit's mismatch library."""
    if device not in DEVICES:
        raise SizingError(f"unknown device {device}")
    folder = model_folder(kit)
    values_file = folder / "sg13g2_moshv_mismatch.lib"
    model_file = folder / "sg13g2_moshv_mod_mismatch.lib"
    for path in (values_file, model_file):
        if not path.is_file():
            raise SizingError(f"the kit has no {path.name}")

    # Coefficients
    stem = device.replace("sg13_", "sg13g2_")
    values = {}
    for name, value in re.findall(r"(?m)^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", values_file.read_text()):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise SizingError(f"{values_file.name}: {name} = {value} is not a number") from None
    wanted = {key: f"{stem}_{key}_mm" for key in ("delvto", "factuo", "dw", "dl")}
    missing = [name for name in wanted.values() if name not in values]
    if missing:
        raise SizingError(f"{values_file.name} has no {', '.join(missing)}")

    # The model must scale delvto and factuo by the gate area in um2, or the coefficients mean something else
    text = model_file.read_text()
    for key in ("delvto", "factuo"):
        form = rf"{key}='agauss\([01], {wanted[key]}/sqrt\(m\*l\*w\*1e12\)"
        if not re.search(form, text):
            raise SizingError(f"{model_file.name} does not draw {key} of {device} as {wanted[key]}/sqrt(m*l*w*1e12)")

    return Mismatch(
        device=device,
        a_vt_mv_um=values[wanted["delvto"]] * 1e3,
        a_beta_pct_um=values[wanted["factuo"]] * 100,
        sigma_w_nm=values[wanted["dw"]] * 1e9,
        sigma_l_nm=values[wanted["dl"]] * 1e9,
    )


def snap(value_um, up=False):
    """Snap a dimension to the kit's 5 nm grid."""
    steps = value_um / GRID_UM
    steps = math.ceil(steps - 1e-6) if up else round(steps)
    return round(steps * GRID_UM, 3)


def check_ranges(device, w_um, l_um):
    low, high = LENGTH_RANGE_UM[device]
    if not low <= l_um <= high:
        raise SizingError(f"{device}: L = {l_um:g} um is outside the model's range {low:g} to {high:g} um")
    low, high = WIDTH_RANGE_UM[device]
    if not low <= w_um <= high:
        raise SizingError(f"{device}: W = {w_um:g} um is outside the model's range {low:g} to {high:g} um")
