from pathlib import Path

import pytest
from pydantic import ValidationError

from dubsy import targets
from dubsy.targets import TargetError

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "targets" / "mixer.yaml"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
CASES = ROOT / "tests" / "cases"


def failure(sheet, limits=LIMITS):
    with pytest.raises(TargetError) as caught:
        targets.load(sheet, limits=limits)
    return str(caught.value)


# real sheet

def test_sheet_loads_in_si_units():
    sheet = targets.load(SHEET, limits=LIMITS)

    assert sheet.supply.nominal == pytest.approx(1.2)
    assert sheet.supply.tolerance == pytest.approx(0.10)
    assert sheet.supply.minimum == pytest.approx(1.08)
    assert sheet.supply.maximum == pytest.approx(1.32)
    assert sheet.current.budget == pytest.approx(3e-3)
    assert sheet.current.bias == pytest.approx(0.4e-3)
    assert sheet.gain.minimum == 10
    assert sheet.gain.aim == 11
    assert sheet.iip3.minimum == -5
    assert sheet.if_corner.nominal == pytest.approx(45e6)
    assert sheet.if_corner.minimum == pytest.approx(33.75e6)
    assert sheet.if_corner.maximum == pytest.approx(56.25e6)
    assert sheet.if_corner.aim == pytest.approx(43e6)
    assert sheet.trim.bits == 4
    assert sheet.trim.reach == pytest.approx(0.15)
    assert sheet.trim.window == pytest.approx(0.05)
    assert sheet.lo.frequency == pytest.approx(2.1e9)
    assert sheet.lo.amplitude == pytest.approx(0.3)
    assert sheet.rf.frequency == pytest.approx(2.09e9)
    assert sheet.rf.second_tone == pytest.approx(2.08e9)
    assert sheet.rf.source_resistance == pytest.approx(50)
    assert sheet.if_output.frequency == pytest.approx(10e6)
    assert sheet.wiring.switch_source == pytest.approx(30e-15)
    assert sheet.wiring.if_node == pytest.approx(30e-15)
    assert sheet.margins.gain == 1
    assert sheet.margins.iip3 == 0.5
    assert sheet.margins.if_corner == pytest.approx(0.02)
    assert sheet.margins.current == pytest.approx(0.15e-3)

    assert sheet.corners.process == ["tt", "ss", "ff"]
    assert sheet.corners.res == ["typ", "bcs", "wcs"]
    assert sheet.corners.cap == ["typ", "bcs", "wcs"]
    assert sheet.corners.vdd == pytest.approx([1.08, 1.2, 1.32])
    assert sheet.corners.temp == pytest.approx([-45, 27, 85])
    assert all(type(value) is float for value in (sheet.supply.nominal, sheet.current.budget, sheet.gain.minimum))


def test_default_paths_from_the_project_folder(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert targets.load("targets/mixer.yaml").current.budget == pytest.approx(3e-3)


def test_sheet_is_read_only():
    sheet = targets.load(SHEET, limits=LIMITS)
    with pytest.raises(ValidationError):
        sheet.current.budget = 1e-3


# values that must pass

@pytest.mark.parametrize(
    "name, read, expected",
    [
        ("targets_inside_lo_low.yaml", lambda sheet: sheet.lo.amplitude, 0.05),
        ("targets_inside_lo_high.yaml", lambda sheet: sheet.lo.amplitude, 0.8),
        ("targets_inside_temp_low.yaml", lambda sheet: sheet.corners.temp[0], -55),
        ("targets_inside_temp_high.yaml", lambda sheet: sheet.corners.temp[-1], 150),
        ("targets_inside_bias_low.yaml", lambda sheet: sheet.current.bias, 1e-6),
        ("targets_inside_bias_high.yaml", lambda sheet: sheet.current.bias, 2.99e-3),
        ("targets_inside_gain_aim.yaml", lambda sheet: sheet.gain.aim, 30),
        ("targets_inside_budget_1ma.yaml", lambda sheet: sheet.current.budget, 1e-3),
        ("targets_at_spec_gain.yaml", lambda sheet: sheet.gain.minimum, 10),
        ("targets_at_spec_iip3.yaml", lambda sheet: sheet.iip3.minimum, -5),
        ("targets_at_spec_current.yaml", lambda sheet: sheet.current.budget, 3e-3),
        ("targets_at_spec_if.yaml", lambda sheet: sheet.if_corner.maximum, 56.25e6),
        ("targets_at_spec_gm.yaml", lambda sheet: sheet.trim.window, 0.05),
        ("targets_inside_margin_high.yaml", lambda sheet: sheet.margins.if_corner, 0.2),
    ],
)
def test_value_inside_passes(name, read, expected):
    assert read(targets.load(CASES / name, limits=LIMITS)) == pytest.approx(expected)


# A nominal supply at either end of its range cannot hold the specification's corner
# supplies in its window, so these sheets and their limits file put every corner at 1.2 V.
# In floating point, 1.12 V - 10 % and 1.1 V + 13 % leave 1.008 and 1.243 V a rounding step
# outside the window, which SLACK must take up.
@pytest.mark.parametrize(
    "name, read, expected",
    [
        ("targets_inside_supply_low_corners_at_1v2.yaml", lambda sheet: sheet.supply.nominal, 1.0),
        ("targets_inside_supply_high_corners_at_1v2.yaml", lambda sheet: sheet.supply.nominal, 1.4),
        ("targets_inside_vdd_low_end.yaml", lambda sheet: sheet.corners.vdd[0], 1.008),
        ("targets_inside_vdd_high_end.yaml", lambda sheet: sheet.corners.vdd[-1], 1.243),
    ],
)
def test_value_inside_passes_with_corners_at_1v2(name, read, expected):
    assert read(targets.load(CASES / name, limits=CASES / "limits_corners_at_1v2.toml")) == pytest.approx(expected)


# sheet faults

@pytest.mark.parametrize(
    "name, keys",
    [
        ("targets_missing_key.yaml", ["supply.nominal", "missing"]),
        ("targets_unknown_key.yaml", ["gain.aims", "gain.aim:"]),
        ("targets_duplicate_key.yaml", ["'budget' appears twice", "line 9"]),
        ("targets_garbled_unit.yaml", ["current.budget", "mAmps"]),
        ("targets_garbled_number.yaml", ["current.budget", "three mA"]),
        ("targets_no_unit.yaml", ["supply.nominal", "unit"]),
        ("targets_wrong_dimension.yaml", ["current.budget", "not a current"]),
        ("targets_wrong_level_unit.yaml", ["iip3.minimum", "dBm"]),
        ("targets_past_supply_low.yaml", ["supply.nominal", "0.99 V"]),
        ("targets_past_supply_high.yaml", ["supply.nominal", "1.41 V"]),
        ("targets_past_lo_low.yaml", ["lo.amplitude", "0.049 V"]),
        ("targets_past_lo_high.yaml", ["lo.amplitude", "0.801 V"]),
        ("targets_past_temp_low.yaml", ["corners.temp[0]", "-56 degC"]),
        ("targets_past_temp_high.yaml", ["corners.temp[3]", "151 degC"]),
        ("targets_past_bias_low.yaml", ["current.bias", "0 mA"]),
        ("targets_past_bias_high.yaml", ["current.bias", "current.budget"]),
        ("targets_past_gain_aim.yaml", ["gain.aim", "30.1 dB"]),
        ("targets_past_aim_below_minimum.yaml", ["gain.aim", "gain.minimum"]),
        ("targets_past_if_aim.yaml", ["if_corner.aim", "33 MHz"]),
        ("targets_bad_process.yaml", ["corners.process[2]"]),
        ("targets_repeated_vdd.yaml", ["corners.vdd", "twice"]),
        ("targets_past_vdd_low.yaml", ["corners.vdd[0]", "1.07 V", "window 1.08 to 1.32 V"]),
        ("targets_past_vdd_high.yaml", ["corners.vdd[3]", "1.33 V", "window 1.08 to 1.32 V"]),
        ("targets_if_output_off.yaml", ["if_output.frequency", "lo.frequency", "rf.frequency"]),
        ("targets_uncovered_temp.yaml", ["corners.temp", "slow_hot", "fast_hot_high_res"]),
        ("targets_uncovered_process.yaml", ["corners.process", "fast_cold", "fast_hot_high_res"]),
        ("targets_past_margin_gain.yaml", ["margins.gain", "10.1 dB"]),
        ("targets_past_margin_negative.yaml", ["margins.iip3", "-0.1 dB"]),
        ("targets_past_margin_if.yaml", ["margins.if_corner", "20.1 %"]),
        ("targets_margin_wrong_unit.yaml", ["margins.current", "not a current"]),
        ("targets_no_margins.yaml", ["margins", "missing"]),
    ],
)
def test_sheet_fault_names_the_key(name, keys):
    message = failure(CASES / name)
    assert name in message
    for key in keys:
        assert key in message


# limits looser than the specification

@pytest.mark.parametrize(
    "name, key, row",
    [
        ("targets_looser_gain.yaml", "gain.minimum", "specification row gain"),
        ("targets_looser_iip3.yaml", "iip3.minimum", "specification row iip3"),
        ("targets_looser_current.yaml", "current.budget", "specification row current"),
        ("targets_looser_if.yaml", "if_corner.tolerance", "specification row if_corner"),
        ("targets_looser_if_high.yaml", "if_corner.nominal", "specification row if_corner"),
        ("targets_looser_if_low.yaml", "if_corner.nominal", "specification row if_corner"),
        ("targets_looser_gm.yaml", "trim.window", "specification row gm"),
    ],
)
def test_looser_than_specification(name, key, row):
    message = failure(CASES / name)
    assert key in message
    assert row in message


@pytest.mark.parametrize(
    "limits, key, row",
    [
        ("limits_gm_min_4.toml", "trim.window", "specification row gm (-4 to 5 %)"),
        ("limits_gm_max_4.toml", "trim.window", "specification row gm (-5 to 4 %)"),
        ("limits_current_in_ua.toml", "current.budget", "specification row current (max 0.003 mA)"),
        ("limits_corner_outside.toml", "corners.temp", "slow_hot has temp 100"),
    ],
)
def test_tighter_specification_fails_the_real_sheet(limits, key, row):
    message = failure(SHEET, limits=CASES / limits)
    assert key in message
    assert row in message


# missing and garbled files

def test_missing_sheet(tmp_path):
    message = failure(tmp_path / "mixer.yaml")
    assert "mixer.yaml is missing" in message


def test_garbled_sheet():
    message = failure(CASES / "targets_garbled_yaml.yaml")
    assert "targets_garbled_yaml.yaml does not parse" in message


def test_missing_limits(tmp_path):
    absent = tmp_path / "mixer.limits.toml"
    assert "mixer.limits.toml is missing" in failure(SHEET, limits=absent)
    with pytest.raises(TargetError, match="is missing"):
        targets.spec_corners(absent)


def test_garbled_limits():
    garbled = CASES / "limits_garbled.toml"
    assert "limits_garbled.toml does not parse" in failure(SHEET, limits=garbled)
    with pytest.raises(TargetError, match="does not parse"):
        targets.spec_corners(garbled)


@pytest.mark.parametrize(
    "limits, text",
    [
        ("limits_no_gain_row.toml", "no specification row gain"),
        ("limits_current_text.toml", "row current has no number for max"),
        ("limits_corner_no_vdd.toml", "corner tt has no number for vdd"),
    ],
)
def test_incomplete_limits(limits, text):
    assert text in failure(SHEET, limits=CASES / limits)


@pytest.mark.parametrize(
    "limits, text",
    [
        ("limits_spec_no_name.toml", "spec row 6 has no name"),
        ("limits_spec_not_table.toml", "spec entry 2 is 'iip3', not a table"),
        ("limits_spec_twice.toml", "specification row gain is given twice"),
    ],
)
def test_spec_rows_that_cannot_be_told_apart(limits, text):
    message = failure(SHEET, limits=CASES / limits)
    assert f"limits file {CASES / limits}" in message
    assert text in message


# specification corners

def test_spec_corners():
    corners = targets.spec_corners(LIMITS)
    assert [corner["name"] for corner in corners] == [
        "tt",
        "slow_hot",
        "slow_hot_high",
        "fast_cold",
        "slow_cold_low_res",
        "fast_hot_high_res",
    ]
    assert corners[3] == {"name": "fast_cold", "process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32, "temp": -45}


def test_spec_corner_with_missing_field():
    with pytest.raises(TargetError, match="corner tt has no number for vdd"):
        targets.spec_corners(CASES / "limits_corner_no_vdd.toml")
