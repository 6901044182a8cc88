"""Tests for the wide-line space check."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from dubsy.checks import wide_space
from dubsy.layout.tech import WIDE_SPACE_RULES, layer_of

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.005
LEAST = re.compile(r"least (\d+\.\d{3}) um at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um, "
                   r"run (\d+\.\d{3}) um, (\d+) pair\(s\) measured, (\d+) violation\(s\)")
VIOLATION = re.compile(r"FAIL (\w+) space (\d+\.\d{3}) um under (\d+\.\d{3}) um beside a line "
                       r"wider than (\d+\.\d{3}) um, run (\d+\.\d{3}) um, "
                       r"at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um")


def draw(path, shapes, cell="TOP", dbu=0.001):
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer_of(layer))).insert(shape)
    layout.write(str(path))
    return path


def run(path, capsys, *options, cell="TOP"):
    status = wide_space.main([str(path), "--cell", cell, *options])
    return status, capsys.readouterr().out.splitlines()


def label(layer, rule):
    width, run_limit, space = rule
    return (f"{layer} wider than {width:.3f} um, run above {run_limit:.3f} um, "
            f"space {space:.3f} um: ")


def figure(lines, layer, rule):
    found = [line for line in lines if line.startswith(label(layer, rule))]
    assert len(found) == 1, lines
    return found[0][len(label(layer, rule)):]


def violations(lines):
    return [VIOLATION.match(line) for line in lines if VIOLATION.match(line)]


def pair(layer, x, y, wide, gap, narrow, run_length):
    """A wide line and a narrow one at gap to its right, facing over run_length."""
    return [(layer, kdb.DBox(x, y, x + wide, y + run_length + 1.0)),
            (layer, kdb.DBox(x + wide + gap, y + 0.5, x + wide + gap + narrow,
                             y + 0.5 + run_length))]


# Outward normals and the wide part

def test_box_edges_face_outward():
    boundary = wide_space.Boundary(kdb.Region(kdb.Box(0, 0, 10, 20)), "Metal1", 0.001)
    assert sorted(boundary.each()) == [
        ("horizontal", 0, 0, 10, -1), ("horizontal", 20, 0, 10, 1),
        ("vertical", 0, 0, 20, -1), ("vertical", 10, 0, 20, 1)]


def test_hole_edges_face_into_the_hole():
    ring = (kdb.Region(kdb.Box(0, 0, 10, 10)) - kdb.Region(kdb.Box(3, 3, 7, 7))).merged()
    assert sorted(wide_space.Boundary(ring, "Metal1", 0.001).each()) == [
        ("horizontal", 0, 0, 10, -1), ("horizontal", 3, 3, 7, 1),
        ("horizontal", 7, 3, 7, -1), ("horizontal", 10, 0, 10, 1),
        ("vertical", 0, 0, 10, -1), ("vertical", 3, 3, 7, 1),
        ("vertical", 7, 3, 7, -1), ("vertical", 10, 0, 10, 1)]


def test_line_exactly_at_width_is_not_wide():
    assert wide_space.wide_part(kdb.Region(kdb.Box(0, 0, 300, 2000)), 300).is_empty()
    kept = wide_space.wide_part(kdb.Region(kdb.Box(0, 0, 301, 2000)), 300)
    assert kept.bbox() == kdb.Box(0, 0, 301, 2000)


# Each class just past and at its thresholds

CLASSES = [("Metal1", 0), ("Metal1", 1), ("Metal2", 0), ("Metal3", 0), ("Metal4", 0),
           ("Metal5", 0), ("Metal3", 1), ("TopMetal2", 0)]


def class_case(tmp_path, layer, index, width, run_length, gap):
    rule_width = WIDE_SPACE_RULES[layer][index][0]
    shapes = pair(layer, 0.0, 0.0, width, gap, rule_width / 2, run_length)
    return draw(tmp_path / "pair.gds", shapes)


@pytest.mark.parametrize("layer,index", CLASSES)
def test_class_passes_at_the_limit(tmp_path, capsys, layer, index):
    width, run_limit, space = WIDE_SPACE_RULES[layer][index]
    path = class_case(tmp_path, layer, index, width + STEP, run_limit + STEP, space)
    status, lines = run(path, capsys)
    assert status == 0, lines
    assert lines[-1] == "wide_space PASS"
    least = LEAST.match(figure(lines, layer, WIDE_SPACE_RULES[layer][index]))
    assert least.group(1) == f"{space:.3f}"
    assert least.group(4) == f"{run_limit + STEP:.3f}"
    assert least.group(6) == "0"


@pytest.mark.parametrize("layer,index", CLASSES)
def test_class_fails_one_step_under(tmp_path, capsys, layer, index):
    width, run_limit, space = WIDE_SPACE_RULES[layer][index]
    gap = space - STEP
    path = class_case(tmp_path, layer, index, width + STEP, run_limit + STEP, gap)
    status, lines = run(path, capsys)
    assert status == 1
    assert lines[-1] == "wide_space FAIL"

    # only this class fails, a smaller one measures the same pair and passes
    found = violations(lines)
    assert len(found) == 1 and len([line for line in lines if line.startswith("FAIL")]) == 1
    violation = found[0]
    assert violation.group(1) == layer
    assert violation.group(2) == f"{gap:.3f}"
    assert violation.group(3) == f"{space:.3f}"
    assert violation.group(4) == f"{width:.3f}"
    assert violation.group(5) == f"{run_limit + STEP:.3f}"
    assert float(violation.group(6)) == pytest.approx(width + STEP + gap / 2, abs=0.001)
    assert float(violation.group(7)) == pytest.approx(0.5 + (run_limit + STEP) / 2, abs=0.001)
    for other in WIDE_SPACE_RULES[layer]:
        if other != WIDE_SPACE_RULES[layer][index] and other[0] < width:
            least = LEAST.match(figure(lines, layer, other))
            assert (least.group(1), least.group(6)) == (f"{gap:.3f}", "0")


@pytest.mark.parametrize("layer,index", CLASSES)
def test_width_at_threshold_is_not_measured(tmp_path, capsys, layer, index):
    rule = WIDE_SPACE_RULES[layer][index]
    width, run_limit, space = rule
    path = class_case(tmp_path, layer, index, width, run_limit + STEP, space - STEP)
    status, lines = run(path, capsys)
    assert status == 0, lines
    assert figure(lines, layer, rule) == f"no line wider than {width:.3f} um"


@pytest.mark.parametrize("layer,index", CLASSES)
def test_run_at_threshold_is_not_measured(tmp_path, capsys, layer, index):
    rule = WIDE_SPACE_RULES[layer][index]
    width, run_limit, space = rule
    path = class_case(tmp_path, layer, index, width + STEP, run_limit, space - STEP)
    status, lines = run(path, capsys)
    assert status == 0, lines
    reach = space + wide_space.REACH_MARGIN_UM
    assert figure(lines, layer, rule) == (f"no pair with a run above {run_limit:.3f} um "
                                          f"within {reach:.3f} um of a wide line")


@pytest.mark.parametrize("gap,measured", [(2.220, True), (2.225, False)])
def test_pairs_are_looked_for_up_to_the_reach(tmp_path, capsys, gap, measured):
    # reach is the 0.22 um space plus the 2 um margin
    path = draw(tmp_path / "far.gds", pair("Metal1", 0, 0, 0.5, gap, 0.16, 2.0))
    status, lines = run(path, capsys)
    assert status == 0, lines
    text = figure(lines, "Metal1", WIDE_SPACE_RULES["Metal1"][0])
    if measured:
        assert LEAST.match(text).group(1) == "2.220"
    else:
        assert text == "no pair with a run above 1.000 um within 2.220 um of a wide line"


# Shapes that share or hide a gap

@pytest.mark.parametrize("notch,passed", [(0.220, True), (0.215, False)])
def test_notch_in_one_polygon(tmp_path, capsys, notch, passed):
    # U shape, arms 0.5 um wide, notch open from y 0.5 to 3.0
    right = 0.5 + notch
    outline = kdb.DPolygon([kdb.DPoint(*point) for point in (
        (0, 0), (0, 3), (0.5, 3), (0.5, 0.5), (right, 0.5), (right, 3),
        (right + 0.5, 3), (right + 0.5, 0))])
    status, lines = run(draw(tmp_path / "u.gds", [("Metal1", outline)]), capsys)
    least = LEAST.match(figure(lines, "Metal1", WIDE_SPACE_RULES["Metal1"][0]))
    assert least.group(1, 3, 4, 5) == (f"{notch:.3f}", "1.750", "2.500", "1")
    assert float(least.group(2)) == pytest.approx(0.5 + notch / 2, abs=0.001)
    if passed:
        assert status == 0, lines
    else:
        assert status == 1
        # both arms are wide, the notch still counts once
        assert [match.group(2) for match in violations(lines)] == [f"{notch:.3f}"]


@pytest.mark.parametrize("shielded", [True, False])
def test_shield_hides_the_farther_line(tmp_path, capsys, shielded):
    # A line 10.005 um wide and a narrow line 0.56 um from it over 11 um.
    # The shield sits 0.22 um from the wide line over the middle 9.9 um, so
    # the farther line shows only 0.55 um at each end.
    shapes = [("Metal1", kdb.DBox(0, 0, 10.005, 12)),
              ("Metal1", kdb.DBox(10.565, 0.5, 10.725, 11.5))]
    if shielded:
        shapes.append(("Metal1", kdb.DBox(10.225, 1.05, 10.385, 10.95)))
    status, lines = run(draw(tmp_path / "shield.gds", shapes), capsys)
    small, large = WIDE_SPACE_RULES["Metal1"]
    if shielded:
        assert status == 0, lines
        assert figure(lines, "Metal1", large) == (
            "no pair with a run above 10.000 um within 2.600 um of a wide line")
        least = LEAST.match(figure(lines, "Metal1", small))
        assert least.group(1, 2, 3, 4) == ("0.220", "10.115", "6.000", "9.900")
    else:
        assert status == 1
        found = violations(lines)
        assert len(found) == 1
        assert found[0].group(2, 3, 5) == ("0.560", "0.600", "11.000")


@pytest.mark.parametrize("smaller_first", [True, False])
@pytest.mark.parametrize("smaller_left", [True, False])
def test_least_of_two_violations_in_any_order(tmp_path, capsys, smaller_first, smaller_left):
    positions = {0.205: 0.0 if smaller_left else 5.0, 0.215: 5.0 if smaller_left else 0.0}
    gaps = [0.205, 0.215] if smaller_first else [0.215, 0.205]
    shapes = []
    for gap in gaps:
        shapes += pair("Metal1", positions[gap], 0.0, 0.5, gap, 0.16, 2.0)
    status, lines = run(draw(tmp_path / "two.gds", shapes), capsys)
    assert status == 1
    least = LEAST.match(figure(lines, "Metal1", WIDE_SPACE_RULES["Metal1"][0]))
    assert least.group(1) == "0.205"
    assert float(least.group(2)) == pytest.approx(positions[0.205] + 0.5 + 0.1025, abs=0.001)
    assert least.group(3, 4, 6) == ("1.500", "2.000", "2")
    assert [match.group(2) for match in violations(lines)] == ["0.205", "0.215"]


def test_hand_measured_pair(tmp_path, capsys):
    # Wide line 0.5 x 4 um at x 0..0.5, y 0..4. Narrow line 0.2 x 3 um at
    # x 0.73..0.93, y 1.5..4.5. Space 0.73 - 0.5 = 0.23 um, run from y 1.5
    # to the wide line's top at 4.0, so 2.5 um. Gap midpoint x (0.5 + 0.73) / 2
    # = 0.615, y (1.5 + 4.0) / 2 = 2.75.
    shapes = [("Metal1", kdb.DBox(0, 0, 0.5, 4)), ("Metal1", kdb.DBox(0.73, 1.5, 0.93, 4.5))]
    status, lines = run(draw(tmp_path / "hand.gds", shapes), capsys)
    assert status == 0, lines
    assert figure(lines, "Metal1", WIDE_SPACE_RULES["Metal1"][0]) == (
        "least 0.230 um at (0.615, 2.750) um, run 2.500 um, 1 pair(s) measured, 0 violation(s)")
    assert lines[0].startswith("wide_space hand.gds cell TOP, drawing shapes of Metal1")


# Input that cannot be measured

def test_bad_inputs_fail(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", [("Metal1", kdb.DBox(0, 0, 1, 1))])
    garbled_gds = tmp_path / "garbled.gds"
    garbled_gds.write_bytes(bytes(range(256)) * 8)
    garbled_table = tmp_path / "garbled.lyp"
    garbled_table.write_text("<layer-properties><properties>junk")
    diagonal = kdb.DPolygon([kdb.DPoint(*point) for point in
                             ((0, 0), (0, 2), (1, 2), (2, 1), (2, 0))])
    cases = [
        ([str(tmp_path / "absent.gds")], "GDS file not found"),
        ([str(garbled_gds)], "cannot read GDS"),
        ([str(good), "--layers", str(tmp_path / "absent.lyp")], "layer table not found"),
        ([str(good), "--layers", str(garbled_table)], "cannot read layer table"),
        ([str(good), "--cell", "dubsy_bias"], "cell dubsy_bias not found"),
        ([str(draw(tmp_path / "diagonal.gds", [("Metal1", diagonal)]))],
         "Metal1 edge (1.000, 2.000)-(2.000, 1.000) um is neither horizontal nor vertical"),
        ([str(draw(tmp_path / "coarse.gds", [("Metal2", kdb.DBox(0, 0, 1, 1))], dbu=0.01))],
         "Metal2 width threshold 0.390 um is an odd number of database units"),
    ]
    for arguments, reason in cases:
        if "--cell" not in arguments:
            arguments = arguments + ["--cell", "TOP"]
        status = wide_space.main(arguments)
        lines = capsys.readouterr().out.splitlines()
        assert status == 1, arguments
        assert lines[-1] == "wide_space FAIL"
        assert any(line.startswith("FAIL ") and reason in line for line in lines), lines


def test_internal_error_fails(tmp_path, capsys, monkeypatch):
    def broken(metal, width):
        raise ValueError("sizing failed")

    monkeypatch.setattr(wide_space, "wide_part", broken)
    path = draw(tmp_path / "good.gds", [("Metal1", kdb.DBox(0, 0, 1, 1))])
    status, lines = run(path, capsys)
    assert status == 1
    assert lines[-2:] == ["FAIL check stopped on ValueError: sizing failed", "wide_space FAIL"]


def test_command_line_exit_status(tmp_path):
    command = [sys.executable, "-m", "dubsy.checks.wide_space"]
    clean = draw(tmp_path / "clean.gds", pair("Metal2", 0, 0, 0.5, 0.24, 0.2, 2.0))
    tight = draw(tmp_path / "tight.gds", pair("Metal2", 0, 0, 0.5, 0.235, 0.2, 2.0))
    outcomes = []
    for path in (clean, tight, tmp_path / "absent.gds"):
        done = subprocess.run(command + [str(path), "--cell", "TOP"], cwd=ROOT,
                              capture_output=True, text=True)
        assert "Traceback" not in done.stderr
        outcomes.append((done.returncode, done.stdout.splitlines()[-1]))
    assert outcomes == [(0, "wide_space PASS"), (1, "wide_space FAIL"), (1, "wide_space FAIL")]
