import pytest

from similar_cells import spice
from similar_cells.kit import SizingError

KIT = "ihp-sg13g2"

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""

UNKNOWN_DEVICE = """* a subcircuit that no library defines
v1 a 0 1
x1 a 0 0 0 no_such_device w=1u l=1u
.control
op
.endc
.end
"""

# ngspice drops a resistor without a value with a warning and runs the rest
RESISTOR_WITHOUT_VALUE = DIVIDER.replace("r2 b 0 3k", "r2 b 0")

# Two sources that disagree on one node leave no operating point
NO_OPERATING_POINT = """* two sources on one node
v1 a 0 1
v2 a 0 2
.control
op
let level = v(a)
print level
.endc
.end
"""


def test_run_reads_printed_value(tmp_path):
    assert spice.run(KIT, DIVIDER, tmp_path, "divider") == {"half": pytest.approx(0.75)}
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_run_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        spice.run(KIT, DIVIDER, tmp_path / "run")


@pytest.mark.parametrize("deck, reason", [
    (UNKNOWN_DEVICE, "unknown subckt"),
    (NO_OPERATING_POINT, "Timestep too small|aborted|failed"),
])
def test_run_fails_on_deck_error(tmp_path, deck, reason):
    with pytest.raises(SizingError, match=f"ngspice failed on .*({reason})"):
        spice.run(KIT, deck, tmp_path)


def test_values_last_one_wins():
    assert spice.values("i_unit = 1.0e-6\nnoise\n  I_UNIT = 2.5e-06\nother = x\n") == {"i_unit": 2.5e-6}


def test_table_refuses_empty_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("\n")
    with pytest.raises(SizingError, match="is empty"):
        spice.table(path)


def test_run_fails_on_ignored_line(tmp_path):
    with pytest.raises(SizingError):
        spice.run(KIT, RESISTOR_WITHOUT_VALUE, tmp_path)
