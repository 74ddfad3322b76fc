import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .kit import SizingError, kit_root, model_folder

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Process corners of the specification, with their supply and temperature
CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27.0},
    "ss": {"process": "ss", "vdd": 3.0, "temp": 85.0},
    "ff": {"process": "ff", "vdd": 3.6, "temp": -40.0},
}


def header(kit, process, temp, mismatch=False, seed=None):
    """Model and temperature lines for one corner, and a seed where mismatch is drawn."""
    folder = model_folder(kit)
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    lines = [f".lib {folder}/cornerMOShv.lib {section}", f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def run(kit, deck, folder, name="run"):
    """Run one deck in its own folder with one thread. Returns the printed 'name = value' pairs."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = kit_root(kit)

    # Start-up file
    osdi = sorted((root / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SizingError(f"{root} has no compiled OSDI models")
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small|.* ignored!?\s*$", line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SizingError(f"ngspice failed on {path}: {reason.strip()}")
    return values(log)


def values(text):
    """Every 'name = number' line of a log, and each measure with its window after it; the last one of a name wins."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s*|\s+(?:from|at|with|targ|trig)=.*)$", text):
        found[name.lower()] = float(value)
    return found


def table(path):
    """Columns of a wrdata file: a list of rows of floats."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise SizingError(f"{path} is empty")
    return rows


def shown(text, quantity):
    """One quantity from the tables of ngspice's 'show', as printed, by device name.

    ngspice cuts names to 21 characters, so a long instance path reaches the caller cut."""
    found, names = {}, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] == [quantity] and names:
            if len(words) - 1 != len(names):
                raise ValueError(f"a row of {quantity} does not match its devices: {line.strip()}")
            found.update(zip(names, words[1:]))
            names = []
    return found


def transistor_values(text, quantity, instance):
    """One quantity from 'show' of each kit transistor directly inside instance, by lower-case device name."""
    found = {}
    for name, value in shown(text, quantity).items():
        # The kit's transistors are OSDI instances, named n.PATH.
        parts = name.split(".")
        if len(parts) > 2 and parts[0] == "n" and parts[1] == instance:
            try:
                found[parts[2]] = float(value)
            except ValueError:
                raise ValueError(f"{quantity} of {name} reads {value}") from None
    return found


def print_figures(program, figures):
    """Each figure as 'name = value' for signoff, or an error for one that is not finite. Returns the exit code."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
