import os
from pathlib import Path

import pytest

from similar_cells import kit
from similar_cells.kit import SizingError

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
VALUES = "sg13g2_moshv_mismatch.lib"
MODEL = "sg13g2_moshv_mod_mismatch.lib"


def installed(name):
    return Path(os.environ["PDK_ROOT"], KIT, MODELS, name)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit tree under tmp_path holding copies of the two mismatch libraries."""
    folder = tmp_path / KIT / MODELS
    folder.mkdir(parents=True)
    (folder / "cornerMOShv.lib").write_text("* corner library stand-in\n")
    for name in (VALUES, MODEL):
        (folder / name).write_text(installed(name).read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


# INSTALLED KIT

def test_installed_kit_nmos():
    coefficients = kit.read_mismatch(KIT, "sg13_hv_nmos")
    assert coefficients.a_vt_mv_um == pytest.approx(7.0)
    assert coefficients.a_beta_pct_um == pytest.approx(0.5)


def test_fake_kit_reads_like_installed(fake_kit):
    assert kit.read_mismatch(KIT, "sg13_hv_nmos").a_vt_mv_um == pytest.approx(7.0)


# GARBLED COPIES

def test_value_that_is_not_a_number(fake_kit):
    path = fake_kit / VALUES
    text = path.read_text()
    assert "sg13g2_hv_nmos_delvto_mm  = 0.007" in text
    path.write_text(text.replace("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = seven"))
    with pytest.raises(SizingError, match="delvto_mm = seven is not a number"):
        kit.read_mismatch(KIT, "sg13_hv_nmos")


def test_value_with_two_points(fake_kit):
    path = fake_kit / VALUES
    path.write_text(path.read_text().replace("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = 0.00.7"))
    with pytest.raises(SizingError):
        kit.read_mismatch(KIT, "sg13_hv_nmos")


def test_truncated_values(fake_kit):
    path = fake_kit / VALUES
    text = path.read_text()
    path.write_text(text[:text.index("sg13g2_hv_nmos_delvto_mm")])
    with pytest.raises(SizingError, match="has no"):
        kit.read_mismatch(KIT, "sg13_hv_nmos")


def test_model_that_scales_by_another_area(fake_kit):
    # Without the 1e12 the coefficients would be in V m, not mV um
    path = fake_kit / MODEL
    path.write_text(path.read_text().replace("/sqrt(m*l*w*1e12)", "/sqrt(m*l*w)"))
    with pytest.raises(SizingError, match="does not draw delvto"):
        kit.read_mismatch(KIT, "sg13_hv_nmos")


def test_missing_values_file(fake_kit):
    (fake_kit / VALUES).unlink()
    with pytest.raises(SizingError, match=f"the kit has no {VALUES}"):
        kit.read_mismatch(KIT, "sg13_hv_nmos")


# MISSING KIT

def test_unknown_kit(fake_kit):
    with pytest.raises(SizingError, match="kit nokit is not supported"):
        kit.read_mismatch("nokit", "sg13_hv_nmos")


def test_kit_not_under_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match=f"kit {KIT} is not installed"):
        kit.read_mismatch(KIT, "sg13_hv_nmos")


def test_root_not_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        kit.read_mismatch(KIT, "sg13_hv_nmos")


def test_unknown_device():
    with pytest.raises(SizingError, match="unknown device"):
        kit.read_mismatch(KIT, "sg13_lv_nmos")


# GRID AND RANGES

def test_snap_to_grid():
    assert kit.snap(5.4321) == 5.43
    assert kit.snap(5.4321, up=True) == 5.435
    assert kit.snap(5.435, up=True) == 5.435


def test_snap_up_keeps_grid_values():
    grid = [round(k * kit.GRID_UM, 3) for k in range(60, 2001)]
    moved = [value for value in grid if kit.snap(value, up=True) != value]
    assert moved == []


def test_ranges_just_past_each_end():
    kit.check_ranges("sg13_hv_nmos", 10.0, 0.45)
    for w_um, l_um in [(10.005, 1.0), (0.295, 1.0), (1.0, 10.005), (1.0, 0.445)]:
        with pytest.raises(SizingError, match="outside the model's range"):
            kit.check_ranges("sg13_hv_nmos", w_um, l_um)
