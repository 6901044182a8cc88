import math
from pathlib import Path

import pytest

from dubsy import plates
from dubsy.plates import PlateError

CASES = Path(__file__).parent / "cases"
# Metal5 to substrate in the kit's ngspice extraction style, aF/um^2 and aF/um
KIT_FIGURES = (7.136, 27.527)


# the kit's own rules

def test_kit_plate_against_hand_calculation():
    # 45.6^2 um^2 x 7.136 aF/um^2 + 4 x 45.6 um x 27.527 aF/um = 14838 + 5021 aF
    assert plates.plate_farad(45.6) == pytest.approx(19.86e-15, rel=1e-3)


def test_kit_figures_are_the_metal5_line():
    assert plates.plate_figures() == KIT_FIGURES


def test_kit_without_its_extraction_rules_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PlateError, match="extraction rules is missing"):
        plates.plate_farad(45.6)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(PlateError, match="PDK_ROOT is not set"):
        plates.plate_farad(45.6)


# our own rule files

def test_first_style_and_metal5_only_are_read():
    assert plates.plate_figures(CASES / "plates_extract.tech") == KIT_FIGURES


def test_given_figures_need_no_file(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert plates.plate_farad(45.6, KIT_FIGURES) == pytest.approx(19.86e-15, rel=1e-3)


def test_missing_rules_file_fails(tmp_path):
    with pytest.raises(PlateError, match="cannot read"):
        plates.plate_figures(tmp_path / "absent.tech")


def test_file_without_metal5_fails():
    with pytest.raises(PlateError, match=r"no 'defaultareacap \.\.\. metal5' line"):
        plates.plate_figures(CASES / "plates_no_metal5.tech")


def test_garbled_metal5_line_fails():
    with pytest.raises(PlateError, match=r"'defaultareacap +allm5 metal5 7,136' does not end in a number"):
        plates.plate_figures(CASES / "plates_garbled.tech")


def test_infinite_metal5_figure_fails():
    with pytest.raises(PlateError):
        plates.plate_figures(CASES / "plates_infinite.tech")


@pytest.mark.parametrize("case, line", [("plates_zero.tech", "defaultareacap +allm5 metal5 0"),
                                        ("plates_negative.tech", "defaultperimeter +allm5 metal5 -27.527")])
def test_metal5_figure_at_or_below_zero_fails(case, line):
    with pytest.raises(PlateError, match=rf"'{line}' is not a positive capacitance"):
        plates.plate_figures(CASES / case)


def test_metal5_figures_just_above_zero_load():
    assert plates.plate_figures(CASES / "plates_smallest.tech") == (0.001, 0.001)


@pytest.mark.parametrize("side", [0.0, -45.6, math.nan])
def test_side_that_is_not_positive_fails(side):
    with pytest.raises(PlateError, match="is not positive"):
        plates.plate_farad(side, KIT_FIGURES)


def test_side_just_above_zero_gives_its_plate():
    # 1 nm: almost all of it the perimeter term, 4 x 0.001 um x 27.527 aF/um
    assert plates.plate_farad(0.001, KIT_FIGURES) == pytest.approx(0.110115e-18, rel=1e-4)
