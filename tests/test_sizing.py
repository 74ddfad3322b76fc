import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
TOOL = Path(sys.executable).with_name("similar-cells")


def size(output, *options):
    return subprocess.run([TOOL, "size", "dac8", *options, "--output", output], cwd=ROOT, capture_output=True, text=True)


# GOOD TARGET

def test_design_target_sizes(tmp_path):
    # Shows that the failures below come from their input, not from the command
    output = tmp_path / "dac8.sizes.toml"
    done = size(output, "--target", ROOT / "design/dac8.target.toml")
    assert done.returncode == 0, done.stderr
    unit = tomllib.loads(output.read_text())["unit"]
    assert 0.45 <= unit["l_um"] <= 10.0
    assert 0.3 <= unit["w_um"] <= 10.0


# BAD TARGET

@pytest.mark.parametrize("case, message", [
    ("absent.toml", r"absent\.toml is missing"),
    ("garbled_target.toml", r"is not valid TOML"),
    ("no_yield.toml", r"has no linearity\.yield"),
    ("text_bits.toml", r"converter\.resolution_bits = '8' has the wrong type"),
    ("nokit.toml", r"kit nokit is not supported"),
    ("wide_current.toml", r"sg13_hv_nmos: W = [0-9.]+ um is outside the model's range 0\.3 to 10 um"),
])
def test_bad_target_fails_and_writes_nothing(tmp_path, case, message):
    output = tmp_path / "dac8.sizes.toml"
    done = size(output, "--target", CASES / case)
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
    assert not output.exists()


def test_absent_cases_are_absent():
    assert not (CASES / "absent.toml").exists()
    assert not (CASES / "absent_process.toml").exists()


@pytest.mark.parametrize("case", ["long_sigma.toml", "long_current.toml"])
def test_target_past_length_range_fails_and_writes_nothing(tmp_path, case):
    output = tmp_path / "dac8.sizes.toml"
    done = size(output, "--target", CASES / case)
    assert done.returncode != 0
    assert not output.exists()


@pytest.mark.parametrize("case", ["long_sigma.toml", "long_current.toml"])
def test_target_past_length_range_names_length(tmp_path, case):
    done = size(tmp_path / "dac8.sizes.toml", "--target", CASES / case)
    assert re.search(r"sg13_hv_nmos: L = [0-9.]+ um is outside the model's range 0\.45 to 10 um", done.stderr), done.stderr


# BAD PROCESS FILE

@pytest.mark.parametrize("case, message", [
    ("absent_process.toml", "is missing; run similar-cells process"),
    ("garbled_process.toml", "is not valid TOML"),
])
def test_bad_process_file_fails_and_writes_nothing(tmp_path, case, message):
    output = tmp_path / "dac8.sizes.toml"
    done = size(output, "--target", ROOT / "design/dac8.target.toml", "--process", CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()
