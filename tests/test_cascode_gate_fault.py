"""The rows that guard the stack, on a copy of the project with the cascode gate moved to 1.3 V."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = "tests/faults/cascode_gate_low.patch"
CONFIG = "signoff/dac8.toml"
HDL21 = ROOT / ".venv-hdl21/bin/python"

# bench, the corners that signoff sim runs, the new rows and the impedance rows of the bench
BENCHES = {
    "unit": ([], ["unit_current", "unit_saturation"], ["unit_rout", "unit_rout_design"]),
    "cell4": ([], ["cell4_unit_current", "cell4_saturation"], ["cell4_z_lsb"]),
    "rails": (["--corner", "ss"], ["rails_step"], []),
}
STATUS = re.compile(r"^row (\w+), (met|missed) on the schematic: (.*)$", re.M)


def project_copy(folder, patched):
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", ".venv", ".venv-hdl21", "build", "spec",
                                                                "__pycache__", ".pytest_cache"))
    if patched:
        with open(folder / PATCH) as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=patch, check=True)
    subprocess.run([HDL21, "generators/netlists.py", "--sizes", "design/dac8.sizes.toml", "--out", "build/netlists"],
                   cwd=folder, check=True, capture_output=True)
    return folder


def rows_of_runs(folder, benches):
    """Each row that signoff sim judges in the benches, with met or missed, from runs that go on side by side."""
    runs = {bench: subprocess.Popen(["signoff", "sim", CONFIG, bench, "--schematic", "--samples", "0",
                                     *BENCHES[bench][0]],
                                    cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for bench in benches}
    found = {}
    for bench, run in runs.items():
        output, _ = run.communicate()
        # signoff sim exits 1 when a row is missed, which the patched runs expect
        assert run.returncode in (0, 1), f"signoff sim {bench} failed:\n{output}"
        found |= {name: (status, text) for name, status, text in STATUS.findall(output)}
    return found


@pytest.fixture(scope="module")
def patched_rows(tmp_path_factory):
    return rows_of_runs(project_copy(tmp_path_factory.mktemp("patched") / "project", True), BENCHES)


@pytest.fixture(scope="module")
def clean_rows(tmp_path_factory):
    return rows_of_runs(project_copy(tmp_path_factory.mktemp("clean") / "project", False), ["unit", "cell4"])


def test_patch_says_it_is_a_test_bug():
    assert (ROOT / PATCH).read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("row", [row for _, new, _ in BENCHES.values() for row in new])
def test_each_new_row_fails(patched_rows, row):
    assert row in patched_rows, f"signoff sim printed no row {row}"
    status, text = patched_rows[row]
    assert status == "missed", f"{row}: {text}"


@pytest.mark.parametrize("row", [row for _, _, impedance in BENCHES.values() for row in impedance])
def test_impedance_rows_still_pass(patched_rows, row):
    assert row in patched_rows, f"signoff sim printed no row {row}"
    status, text = patched_rows[row]
    assert status == "met", f"{row}: {text}"


@pytest.mark.parametrize("row", ["unit_current", "unit_saturation", "cell4_unit_current", "cell4_saturation"])
def test_new_rows_pass_without_the_patch(clean_rows, row):
    assert row in clean_rows, f"signoff sim printed no row {row}"
    status, text = clean_rows[row]
    assert status == "met", f"{row}: {text}"
