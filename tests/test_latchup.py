"""Tests for the LU.b measurement."""

import math
import subprocess
import sys

import klayout.db as kdb
import pytest

from dubsy.checks import latchup
from dubsy.layout.tech import layer_of

GRID = 0.005


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer_of(name))).insert(kdb.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, implant="pSD"):
        self.box("Activ", left, bottom, right, top)
        if implant:
            self.box(implant, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        x = (left + right) / 2
        y = (bottom + top) / 2
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def nplus(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(path, cell="TOP", layers=None):
    result = latchup.check(str(path), cell, layers)
    return result.passed, "\n".join(result.lines)


def farthest_um(text):
    line = next(line for line in text.splitlines() if line.startswith("LU.b farthest"))
    return float(line.split()[4])


def strip(tmp_path, far_end):
    # 0.5 um x ~20 um N+ strip tied at one end, run along the x axis
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(1.5, 0.25, far_end, 0.75)
    return drawing.write(tmp_path / "strip.gds")


# Limit along an axis

def test_strip_end_at_the_limit_passes(tmp_path):
    passed, text = run(strip(tmp_path, 21.0))
    assert passed, text
    # hand: far end x = 21.000, tie right edge x = 1.000, the end lies inside the tie's y span
    assert farthest_um(text) == pytest.approx(21.0 - 1.0, abs=0.0005)
    assert "at (21.000," in text


def test_strip_end_one_grid_step_past_the_limit_fails(tmp_path):
    passed, text = run(strip(tmp_path, 21.0 + GRID))
    assert not passed
    assert farthest_um(text) == pytest.approx(20.005, abs=0.0005)
    assert "FAIL LU.b N+ at (21.005," in text
    assert "20.005 um from the nearest substrate tie" in text


# Limit on a diagonal

def corner_block(tmp_path, corner_x, corner_y):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(2.0, 2.0, corner_x, corner_y)
    return drawing.write(tmp_path / "corner.gds")


def test_diagonal_corner_at_the_limit_passes(tmp_path):
    # hand: corner (13, 17) against the tie corner (1, 1) is a 12-16-20 triangle
    passed, text = run(corner_block(tmp_path, 13.0, 17.0))
    assert passed, text
    assert farthest_um(text) == pytest.approx(math.hypot(12.0, 16.0), abs=0.0005)
    assert "at (13.000, 17.000)" in text


def test_diagonal_corner_one_grid_step_past_fails(tmp_path):
    passed, text = run(corner_block(tmp_path, 13.0 + GRID, 17.0))
    hand = math.hypot(12.0 + GRID, 16.0)
    assert hand == pytest.approx(20.0030, abs=0.00005)
    assert not passed
    assert farthest_um(text) == pytest.approx(hand, abs=0.0005)
    assert "FAIL LU.b N+ at (13.005, 17.000) is 20.003 um" in text


def test_every_part_counts_not_only_whether_some_part_is_near(tmp_path):
    # most of the strip lies near the tie, only its far end is out of reach
    passed, text = run(strip(tmp_path, 25.0))
    assert not passed
    assert farthest_um(text) == pytest.approx(24.0, abs=0.0005)


def test_review_strip_cut_by_its_tie(tmp_path):
    # 0.5 um x 25 um strip with a p+ tie cut into it 4 um from one end; the far piece reaches
    # 25 - 4.995 = 20.005 um from the tie, while most of it lies within 20 um
    drawing = Drawing()
    drawing.nplus(0.0, 0.0, 25.0, 0.5)
    drawing.box("Activ", 3.995, -0.2, 4.995, 0.7)
    drawing.box("pSD", 3.995, -0.3, 4.995, 0.8)
    drawing.box("Cont", 4.415, 0.17, 4.575, 0.33)
    drawing.box("Metal1", 4.345, 0.1, 4.645, 0.4)
    passed, text = run(drawing.write(tmp_path / "review.gds"))
    assert not passed
    assert farthest_um(text) == pytest.approx(20.005, abs=0.0005)
    assert text.count("FAIL LU.b") == 1
    assert "2 area(s)" in text


# Ridge midway between two ties

def ridge(tmp_path):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 60.0, 1.0)
    drawing.tie(0.0, 31.0, 60.0, 32.0)
    # off centre, so the search has to close in on the ridge
    drawing.nplus(5.0, 15.7, 55.0, 16.25)
    return drawing.write(tmp_path / "ridge.gds")


def test_strip_midway_between_parallel_ties(tmp_path):
    passed, text = run(ridge(tmp_path))
    assert passed, text
    # hand: the strip's middle line y = 16 is 15 um from both tie edges (y = 1 and y = 31)
    assert farthest_um(text) == pytest.approx(15.0, abs=0.0005)


@pytest.mark.parametrize("gap, passes", [(40.0, True), (40.0 + 2 * GRID, False)])
def test_ridge_at_the_limit(tmp_path, gap, passes):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 60.0, 1.0)
    drawing.tie(0.0, 1.0 + gap, 60.0, 2.0 + gap)
    middle = 1.0 + gap / 2
    drawing.nplus(5.0, middle - 0.3, 55.0, middle + 0.25)
    passed, text = run(drawing.write(tmp_path / "ridge_limit.gds"))
    # hand: the strip's points on the line midway between the ties are gap / 2 from both
    assert passed == passes, text
    assert farthest_um(text) == pytest.approx(gap / 2, abs=0.0005)


# What counts as N+ and as a tie

def test_nplus_inside_an_nwell_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(2.0, 0.0, 4.0, 1.0)
    drawing.nplus(40.0, 0.0, 42.0, 1.0)
    drawing.box("NWell", 39.0, -1.0, 43.0, 2.0)
    passed, text = run(drawing.write(tmp_path / "well.gds"))
    assert passed, text
    assert farthest_um(text) == pytest.approx(3.0, abs=0.0005)
    assert "1 area(s)" in text


@pytest.mark.parametrize("kind", ["nplus_tap", "no_contact", "no_metal1", "in_nwell"])
def test_no_substrate_tie(tmp_path, kind):
    drawing = Drawing()
    if kind == "nplus_tap":
        drawing.tie(0.0, 0.0, 1.0, 1.0, implant=None)
    elif kind in ("no_contact", "no_metal1"):
        drawing.box("Activ", 0.0, 0.0, 1.0, 1.0)
        drawing.box("pSD", -0.1, -0.1, 1.1, 1.1)
        if kind == "no_metal1":
            drawing.box("Cont", 0.42, 0.42, 0.58, 0.58)
    else:
        drawing.tie(0.0, 0.0, 1.0, 1.0)
        drawing.box("NWell", -1.0, -1.0, 1.5, 2.0)
    drawing.nplus(2.0, 0.0, 4.0, 1.0)
    passed, text = run(drawing.write(tmp_path / f"{kind}.gds"))
    assert not passed
    assert "substrate ties (p+ Activ off the n-well, contacted to Metal1): 0" in text
    assert "with no substrate tie in the cell" in text


def test_no_nplus_at_all_passes_and_says_so(tmp_path):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    passed, text = run(drawing.write(tmp_path / "empty.gds"))
    assert passed, text
    assert "no N+ outside an n-well" in text


# Worst of two, in both orders

@pytest.mark.parametrize("order", ["near_first", "far_first"])
@pytest.mark.parametrize("mirror", [False, True])
def test_worst_of_two_violations(tmp_path, order, mirror):
    sign = -1.0 if mirror else 1.0
    drawing = Drawing()
    drawing.tie(-0.5, 0.0, 0.5, 1.0)
    strips = [(21.5, 0.0), (22.5, 3.0)]      # far ends 21 and 22 um from the tie
    if order == "far_first":
        strips.reverse()
    for far_end, y in strips:
        ends = sorted((sign * 1.0, sign * far_end))
        drawing.nplus(ends[0], y + 0.25, ends[1], y + 0.75)
    passed, text = run(drawing.write(tmp_path / f"two_{order}_{mirror}.gds"))
    assert not passed
    # hand: the first strip's end (21.5) lies 21 um from the tie edge at 0.5 within its y span;
    # the second strip's far corner (22.5, 3.75) lies above it, against the tie corner (0.5, 1.0)
    assert farthest_um(text) == pytest.approx(math.hypot(22.0, 2.75), abs=0.0005)
    assert text.count("FAIL LU.b") == 2
    assert "is 21.000 um" in text


# Inputs that cannot be measured

def test_missing_gds_fails(tmp_path):
    passed, text = run(tmp_path / "absent.gds")
    assert not passed
    assert "GDS file not found" in text


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    passed, text = run(path)
    assert not passed
    assert "cannot read GDS" in text


def test_cell_not_in_file_fails(tmp_path):
    passed, text = run(strip(tmp_path, 10.0), cell="OTHER")
    assert not passed
    assert "cell OTHER not found" in text


def test_missing_layer_table_fails(tmp_path):
    passed, text = run(strip(tmp_path, 10.0), layers=tmp_path / "absent.lyp")
    assert not passed
    assert "layer table not found" in text


def test_garbled_layer_table_fails(tmp_path):
    table = tmp_path / "garbled.lyp"
    table.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                     "<source>one/zero</source></properties></layer-properties>")
    passed, text = run(strip(tmp_path, 10.0), layers=table)
    assert not passed
    assert "cannot read entry" in text


def test_non_manhattan_activ_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    polygon = kdb.DPolygon([kdb.DPoint(2, 0), kdb.DPoint(4, 0), kdb.DPoint(5, 1), kdb.DPoint(2, 1)])
    drawing.top.shapes(drawing.layout.layer(*layer_of("Activ"))).insert(polygon)
    passed, text = run(drawing.write(tmp_path / "slant.gds"))
    assert not passed
    assert "is not Manhattan" in text


def test_search_beyond_its_box_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(latchup, "LIVE_BOXES", 0)
    passed, text = run(ridge(tmp_path))
    assert not passed
    assert "search stopped" in text


def test_search_left_undecided_at_the_limit_fails(tmp_path, monkeypatch):
    # boxes under 1 um are not split further, so the ridge exactly at 20 um stays open
    monkeypatch.setattr(latchup, "FLOOR_DBU", 1000.0)
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 60.0, 1.0)
    drawing.tie(0.0, 41.0, 60.0, 42.0)
    drawing.nplus(5.0, 20.7, 55.0, 21.25)
    passed, text = run(drawing.write(tmp_path / "undecided.gds"))
    assert not passed
    assert "could not be decided against the 20.000 um limit with boxes down to 1000 nm" in text


def test_command_line_exit_status(tmp_path):
    inside = strip(tmp_path, 21.0)
    command = [sys.executable, "-m", "dubsy.checks.latchup", str(inside), "--cell", "TOP"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.rstrip().endswith("latchup PASS")

    outside = strip(tmp_path, 21.0 + GRID)
    done = subprocess.run(command[:3] + [str(outside), "--cell", "TOP"], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.rstrip().endswith("latchup FAIL")
