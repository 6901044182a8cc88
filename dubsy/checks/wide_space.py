"""Space beside wide metal lines, measured on the drawn shapes of a GDS layout."""

from __future__ import annotations

import bisect
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from dubsy.checks.common import CheckError, Report, command, load, point_text, um
from dubsy.kit import KitError
from dubsy.layout.tech import WIDE_SPACE_RULES, layer_of, layer_table

# Pairs farther apart than the space plus this margin are not looked for.
REACH_MARGIN_UM = 2.0

HORIZONTAL = "horizontal"
VERTICAL = "vertical"


# Rule classes

@dataclass(frozen=True)
class RuleClass:
    layer: str
    width: int
    run: int
    space: int
    reach: int

    def text(self, dbu):
        return (f"{self.layer} wider than {um(self.width, dbu)} um, "
                f"run above {um(self.run, dbu)} um, space {um(self.space, dbu)} um")


def units(value_um, dbu, what):
    value = value_um / dbu
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise CheckError(f"{what} {value_um:.3f} um is not a whole number of "
                         f"database units at dbu {dbu:g} um")
    return whole


def rule_classes(layer, dbu):
    classes = []
    for width_um, run_um, space_um in WIDE_SPACE_RULES[layer]:
        width = units(width_um, dbu, f"{layer} width threshold")
        if width % 2:
            raise CheckError(f"{layer} width threshold {width_um:.3f} um is an odd number of "
                             f"database units at dbu {dbu:g} um, so half of it cannot be sized")
        space = units(space_um, dbu, f"{layer} space")
        classes.append(RuleClass(
            layer=layer,
            width=width,
            run=units(run_um, dbu, f"{layer} run threshold"),
            space=space,
            reach=space + units(REACH_MARGIN_UM, dbu, "reach margin")))
    return classes


# Boundary edges

def sign(value):
    return (value > 0) - (value < 0)


class Boundary:
    """Axis-parallel boundary edges of a merged region, bucketed by the line they lie on.

    Each edge is kept as (low, high, normal) on its line, with normal +1 or -1
    along the line's own axis (up for a horizontal line, right for a vertical one).
    """

    def __init__(self, region, layer, dbu):
        self.edges = {HORIZONTAL: {}, VERTICAL: {}}
        bent = []
        for polygon in region.each():
            for edge in polygon.each_edge():
                found = oriented(edge)
                if found is None:
                    if edge.dx() and edge.dy():
                        bent.append(edge)
                    continue
                axis, line, low, high, normal = found
                self.edges[axis].setdefault(line, []).append((low, high, normal))
        if bent:
            first = min(bent, key=lambda edge: (min(edge.x1, edge.x2), min(edge.y1, edge.y2)))
            raise CheckError(
                f"{layer} edge {point_text(first.x1, first.y1, dbu)}-"
                f"{point_text(first.x2, first.y2, dbu)} um is neither horizontal nor vertical, "
                f"so the space beside it cannot be measured ({len(bent)} such edge(s))")

        self.lines = {}
        self.highs = {}
        for axis, buckets in self.edges.items():
            for line, edges in buckets.items():
                edges.sort()
                self.highs[axis, line] = [high for _, high, _ in edges]
            self.lines[axis] = sorted(buckets)

    def along(self, axis, line, low, high):
        """Edges on one line that overlap (low, high) by a positive length."""
        edges = self.edges[axis].get(line)
        if not edges:
            return []
        start = bisect.bisect_right(self.highs[axis, line], low)
        found = []
        for edge in edges[start:]:
            if edge[0] >= high:
                break
            found.append(edge)
        return found

    def each(self):
        for axis, buckets in self.edges.items():
            for line, edges in buckets.items():
                for low, high, normal in edges:
                    yield axis, line, low, high, normal


def oriented(edge):
    """(axis, line, low, high, outward normal) of an axis-parallel edge, else None.

    KLayout runs every polygon edge with the metal on its right-hand side, so
    the outward normal is the left-hand normal (-dy, dx) of the edge direction.
    """
    dx, dy = edge.dx(), edge.dy()
    if dx and not dy:
        return HORIZONTAL, edge.y1, min(edge.x1, edge.x2), max(edge.x1, edge.x2), sign(dx)
    if dy and not dx:
        return VERTICAL, edge.x1, min(edge.y1, edge.y2), max(edge.y1, edge.y2), -sign(dy)
    return None


def wide_part(metal, width):
    """Metal left after opening with a square of side width; a line exactly width wide goes."""
    half = width // 2
    return metal.sized(-half).sized(half).merged()


def wide_pieces(wide, boundary, layer, dbu):
    """Parts of the wide boundary that lie on the metal boundary, facing the same way."""
    pieces = []
    for axis, line, low, high, normal in Boundary(wide, layer, dbu).each():
        for metal_low, metal_high, metal_normal in boundary.along(axis, line, low, high):
            if metal_normal == normal:
                pieces.append((axis, line, max(low, metal_low), min(high, metal_high), normal))
    return pieces


# Facing pairs

def subtract(intervals, cuts):
    for cut_low, cut_high in cuts:
        kept = []
        for low, high in intervals:
            if cut_high <= low or cut_low >= high:
                kept.append((low, high))
                continue
            if low < cut_low:
                kept.append((low, cut_low))
            if cut_high < high:
                kept.append((cut_high, high))
        intervals = kept
    return intervals


def facing(piece, boundary, reach):
    """Facing pairs seen from one wide piece, as (axis, near line, far line, low, high).

    Edges are met nearest first, and each one hides what lies behind it.
    """
    axis, line, low, high, normal = piece
    lines = boundary.lines[axis]
    if normal > 0:
        index = bisect.bisect_right(lines, line)
        ahead = (lines[i] for i in range(index, len(lines)))
    else:
        index = bisect.bisect_left(lines, line)
        ahead = (lines[i] for i in range(index - 1, -1, -1))

    open_parts = [(low, high)]
    pairs = []
    for other in ahead:
        if abs(other - line) > reach:
            break
        span_low = min(part[0] for part in open_parts)
        span_high = max(part[1] for part in open_parts)
        met = []
        for edge_low, edge_high, edge_normal in boundary.along(axis, other, span_low, span_high):
            for part_low, part_high in open_parts:
                start, stop = max(edge_low, part_low), min(edge_high, part_high)
                if start >= stop:
                    continue
                met.append((start, stop))
                if edge_normal == -normal:
                    pairs.append((axis, min(line, other), max(line, other), start, stop))
        open_parts = subtract(open_parts, met)
        if not open_parts:
            break
    return pairs


def merge_pairs(pairs):
    """One pair per line pair and contiguous stretch, so a pair seen from both lines counts once."""
    grouped = {}
    for axis, near, far, low, high in pairs:
        grouped.setdefault((axis, near, far), []).append((low, high))
    merged = []
    for (axis, near, far), stretches in grouped.items():
        stretches.sort()
        current_low, current_high = stretches[0]
        for low, high in stretches[1:]:
            if low <= current_high:
                current_high = max(current_high, high)
                continue
            merged.append(Pair(axis, near, far, current_low, current_high))
            current_low, current_high = low, high
        merged.append(Pair(axis, near, far, current_low, current_high))
    return merged


@dataclass(frozen=True)
class Pair:
    axis: str
    near: int
    far: int
    low: int
    high: int

    @property
    def gap(self):
        return self.far - self.near

    @property
    def run(self):
        return self.high - self.low

    def place(self):
        """Gap midpoint as (x, y) in dbu."""
        across = (self.near + self.far) / 2
        along = (self.low + self.high) / 2
        return (along, across) if self.axis == HORIZONTAL else (across, along)

    def key(self):
        x, y = self.place()
        return self.gap, x, y, self.run


# Measurement

def measure_class(rule, metal, boundary, dbu, report):
    wide = wide_part(metal, rule.width)
    label = rule.text(dbu)
    if wide.is_empty():
        report.line(f"{label}: no line wider than {um(rule.width, dbu)} um")
        return

    seen = []
    for piece in wide_pieces(wide, boundary, rule.layer, dbu):
        seen.extend(facing(piece, boundary, rule.reach))
    measured = sorted((pair for pair in merge_pairs(seen) if pair.run > rule.run),
                      key=Pair.key)
    if not measured:
        report.line(f"{label}: no pair with a run above {um(rule.run, dbu)} um "
                    f"within {um(rule.reach, dbu)} um of a wide line")
        return

    least = measured[0]
    violations = [pair for pair in measured if pair.gap < rule.space]
    report.line(f"{label}: least {um(least.gap, dbu)} um at {point_text(*least.place(), dbu)} um, "
                f"run {um(least.run, dbu)} um, {len(measured)} pair(s) measured, "
                f"{len(violations)} violation(s)")
    for pair in violations:
        report.fail(f"{rule.layer} space {um(pair.gap, dbu)} um under {um(rule.space, dbu)} um "
                    f"beside a line wider than {um(rule.width, dbu)} um, "
                    f"run {um(pair.run, dbu)} um, at {point_text(*pair.place(), dbu)} um")


def measure_layer(layout, top, layer, numbers, classes, report):
    dbu = layout.dbu
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*numbers))).merged()
    try:
        boundary = Boundary(metal, layer, dbu)
    except CheckError as error:
        for rule in classes:
            report.line(f"{rule.text(dbu)}: not measured, the layer is not Manhattan")
        report.fail(str(error))
        return
    for rule in classes:
        measure_class(rule, metal, boundary, dbu, report)


def check(gds_path, cell, layers=None):
    report = Report("wide_space")
    report.line(f"wide_space {os.path.basename(os.fspath(gds_path))} cell {cell}, "
                f"drawing shapes of {', '.join(WIDE_SPACE_RULES)} measured, "
                f"other purposes such as pin and fill are not")
    try:
        table = layer_table(layers)
        numbers = {layer: layer_of(layer, "drawing", table) for layer in WIDE_SPACE_RULES}
        layout, top = load(gds_path, cell)
        classes = {layer: rule_classes(layer, layout.dbu) for layer in WIDE_SPACE_RULES}
        for layer in WIDE_SPACE_RULES:
            measure_layer(layout, top, layer, numbers[layer], classes[layer], report)
    except (CheckError, KitError) as error:
        report.fail(str(error))
    except Exception as error:
        # An internal error must still end as a failure with a readable line.
        report.fail(f"check stopped on {type(error).__name__}: {error}")
    return report.result()


def main(argv=None):
    return command(argv, "python -m dubsy.checks.wide_space",
                   "Measure the space beside wide metal lines in a GDS layout.", check)


if __name__ == "__main__":
    sys.exit(main())
