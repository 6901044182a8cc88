"""LU.b on a GDS cell: the farthest point of N+ outside an n-well from a substrate tie."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from dubsy.checks.common import CheckError, Report, command, load, point_text
from dubsy.layout import tech

LIMIT_UM = 20.0
TOLERANCE_DBU = 0.1       # figure resolution, well under the 1 nm printed
FLOOR_DBU = 1e-3          # a box thinner than this across its cut is left undecided
LIVE_BOXES = 200_000      # the search gives up, and fails, beyond this many open boxes
CHUNK = 4096


@dataclass
class Area:
    farthest: float = 0.0             # squared, in dbu
    place: tuple = (0.0, 0.0)
    bound: float = 0.0                # squared upper bound of the farthest distance
    undecided: bool = False


# Layout

def region(layout, top, table, name):
    index = layout.find_layer(*tech.layer_of(name, table=table))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def manhattan(region_, name, dbu):
    for polygon in region_.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                raise CheckError(f"{name} edge from {point_text(edge.p1.x, edge.p1.y, dbu)} "
                                 f"to {point_text(edge.p2.x, edge.p2.y, dbu)} is not Manhattan, "
                                 "so it cannot be measured")


def boxes_of(region_):
    rows = []
    for piece in region_.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise CheckError(f"trapezoid {piece} is not a box")
        box = piece.bbox()
        rows.append((box.left, box.bottom, box.right, box.top))
    return np.array(rows, dtype=float).reshape(-1, 4)


# Distances

def squared_to_ties(points, ties):
    """Squared distance of each point (k, 2) to each tie box (m, 4), shape (k, m)."""
    x = points[:, 0:1]
    y = points[:, 1:2]
    dx = np.maximum(np.maximum(ties[None, :, 0] - x, x - ties[None, :, 2]), 0.0)
    dy = np.maximum(np.maximum(ties[None, :, 1] - y, y - ties[None, :, 3]), 0.0)
    return dx * dx + dy * dy


def corners(boxes):
    return np.stack([
        boxes[:, [0, 1]], boxes[:, [2, 1]], boxes[:, [0, 3]], boxes[:, [2, 3]],
    ], axis=1)


def bounds(boxes, ties):
    """Per box: squared upper bound of the distance over the box, and its best corner and value.

    The distance to one box is convex, so its largest value over a box lies on a corner.
    The least of these over the ties bounds the distance to all ties from above.
    """
    upper = np.empty(len(boxes))
    best = np.empty(len(boxes))
    place = np.empty((len(boxes), 2))
    for start in range(0, len(boxes), CHUNK):
        part = boxes[start:start + CHUNK]
        points = corners(part)
        squared = squared_to_ties(points.reshape(-1, 2), ties).reshape(len(part), 4, -1)
        upper[start:start + CHUNK] = squared.max(axis=1).min(axis=1)
        nearest = squared.min(axis=2)
        which = nearest.argmax(axis=1)
        best[start:start + CHUNK] = nearest[np.arange(len(part)), which]
        place[start:start + CHUNK] = points[np.arange(len(part)), which]
    return upper, best, place


def ridges(ties):
    """Lines midway between two tie edges, one array for x and one for y.

    N+ between two parallel tie edges is farthest on the line midway between them. Cutting
    a box on that line puts corners on it, so a ridge exactly at the limit can be proven.
    """
    lines = []
    for axis in (0, 1):
        edges = np.unique(np.concatenate([ties[:, axis], ties[:, axis + 2]]))
        lines.append(np.unique((edges[:, None] + edges[None, :]).ravel() / 2))
    return lines


def halves(boxes, axis, lines):
    low = boxes.copy()
    high = boxes.copy()
    start = boxes[:, axis]
    stop = boxes[:, axis + 2]
    middle = (start + stop) / 2

    # the ridge line nearest the middle, where one lies inside the box
    index = np.clip(np.searchsorted(lines, middle), 1, len(lines) - 1)
    below = lines[index - 1]
    above = lines[index]
    nearest = np.where(middle - below <= above - middle, below, above)
    inside = (nearest > start) & (nearest < stop)
    cut = np.where(inside, nearest, middle)

    low[:, axis + 2] = cut
    high[:, axis] = cut
    return low, high


def split(boxes, ties, lines):
    """Halves of each box across the axis whose halves have the lower bounds in sum, and the
    box's extent across that axis.

    Splitting always across the longer side would cut a ridge that lies along the box
    (N+ midway between two parallel ties) into ever shorter pieces and never end.
    """
    candidates = []
    for axis in (0, 1):
        low, high = halves(boxes, axis, lines[axis])
        bound = bounds(low, ties)[0] + bounds(high, ties)[0]
        candidates.append((low, high, bound))
    width = boxes[:, 2] - boxes[:, 0]
    height = boxes[:, 3] - boxes[:, 1]
    across_x = candidates[0][2] < candidates[1][2]
    across_x |= (candidates[0][2] == candidates[1][2]) & (width >= height)
    low = np.where(across_x[:, None], candidates[0][0], candidates[1][0])
    high = np.where(across_x[:, None], candidates[0][1], candidates[1][1])
    return low, high, np.where(across_x, width, height)


def farthest(areas, pieces, owners, ties, limit=None):
    """Branch and bound over the N+ boxes.

    Without a limit, each area's farthest distance is found to TOLERANCE_DBU with an upper
    bound. With a limit (squared), boxes that cannot pass it are dropped and the search stops
    for an area once a point beyond it is found.
    """
    count = len(areas)
    lines = ridges(ties)
    reached = np.zeros(count)
    places = np.zeros((count, 2))
    upper_bound = np.zeros(count)
    undecided = np.zeros(count, dtype=bool)
    while len(pieces):
        upper, best, place = bounds(pieces, ties)
        group_best = np.full(count, -1.0)
        np.maximum.at(group_best, owners, best)
        improved = group_best > reached
        winners = np.flatnonzero(best == group_best[owners])
        winners = winners[improved[owners[winners]]]
        places[owners[winners]] = place[winners]
        reached = np.maximum(reached, group_best)

        if limit is None:
            reach = (np.sqrt(reached[owners]) + TOLERANCE_DBU) ** 2
            dropped = upper <= reach
        else:
            settled = reached > limit
            dropped = (upper <= limit) | settled[owners]
            keep_bound = dropped & ~settled[owners]
            np.maximum.at(upper_bound, owners[keep_bound], upper[keep_bound])
        if limit is None:
            np.maximum.at(upper_bound, owners[dropped], upper[dropped])

        pieces = pieces[~dropped]
        owners = owners[~dropped]
        upper = upper[~dropped]
        if len(pieces) > LIVE_BOXES:
            raise CheckError(f"LU.b search stopped with {len(pieces)} open boxes, "
                             f"more than {LIVE_BOXES}, so the farthest point is not known")
        if not len(pieces):
            break

        # a box too thin to halve across its chosen axis stays open and is left undecided
        low, high, extent = split(pieces, ties, lines)
        small = extent < FLOOR_DBU
        np.maximum.at(upper_bound, owners[small], upper[small])
        undecided[owners[small]] = True
        pieces = np.concatenate([low[~small], high[~small]])
        owners = np.concatenate([owners[~small], owners[~small]])

    for index, area in enumerate(areas):
        area.farthest = float(reached[index])
        area.place = tuple(places[index])
        area.bound = float(max(upper_bound[index], reached[index]))
        if limit is not None and undecided[index] and reached[index] <= limit:
            area.undecided = True


# Check

def measure(layout, top, table, report):
    dbu = layout.dbu
    limit = LIMIT_UM / dbu
    if abs(limit - round(limit)) > 1e-9:
        raise CheckError(f"database unit {dbu} um does not divide the {LIMIT_UM} um limit")
    limit = float(round(limit))

    activ = region(layout, top, table, "Activ")
    psd = region(layout, top, table, "pSD")
    nwell = region(layout, top, table, "NWell")
    contacted = region(layout, top, table, "Cont") & region(layout, top, table, "Metal1")
    for name, shapes in (("Activ", activ), ("pSD", psd), ("NWell", nwell)):
        manhattan(shapes, name, dbu)

    nplus = ((activ - psd) - nwell).merged()
    substrate_p = ((activ & psd) - nwell).merged()
    ties = substrate_p.overlapping(contacted & substrate_p)
    report.line(f"N+ outside an n-well: {nplus.count()} area(s); "
                f"substrate ties (p+ Activ off the n-well, contacted to Metal1): {ties.count()}")

    if nplus.is_empty():
        report.line("LU.b farthest N+ point: no N+ outside an n-well")
        return
    polygons = sorted(nplus.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if ties.is_empty():
        for polygon in polygons:
            box = polygon.bbox()
            report.fail(f"LU.b N+ at {point_text(box.left, box.bottom, dbu)}-"
                        f"{point_text(box.right, box.top, dbu)} with no substrate tie in the cell")
        report.line("LU.b farthest N+ point: no substrate tie in the cell")
        return

    tie_boxes = boxes_of(ties)
    areas = []
    pieces = []
    owners = []
    for index, polygon in enumerate(polygons):
        areas.append(Area())
        boxes = boxes_of(kdb.Region(polygon))
        pieces.append(boxes)
        owners.append(np.full(len(boxes), index))
    farthest(areas, np.concatenate(pieces), np.concatenate(owners), tie_boxes)

    # areas within the figure's tolerance of the limit are settled against the limit itself
    limit_squared = limit * limit
    close = [index for index, area in enumerate(areas)
             if area.farthest <= limit_squared < area.bound]
    if close:
        again = [Area() for _ in close]
        farthest(again, np.concatenate([pieces[index] for index in close]),
                 np.concatenate([np.full(len(pieces[index]), number) for number, index in enumerate(close)]),
                 tie_boxes, limit=limit_squared)
        for index, area in zip(close, again):
            if area.farthest > limit_squared:
                areas[index].farthest, areas[index].place = area.farthest, area.place
            elif area.undecided:
                areas[index].undecided = True
            else:
                areas[index].bound = min(areas[index].bound, limit_squared)

    worst = max(areas, key=lambda area: area.farthest)
    x, y = worst.place
    report.line(f"LU.b farthest N+ point {np.sqrt(worst.farthest) * dbu:.3f} um from a substrate tie "
                f"at {point_text(x, y, dbu)} (limit {LIMIT_UM:.3f} um, resolved to "
                f"{TOLERANCE_DBU * dbu * 1000:.4f} nm)")
    for area in areas:
        x, y = area.place
        if area.farthest > limit_squared:
            report.fail(f"LU.b N+ at {point_text(x, y, dbu)} is {np.sqrt(area.farthest) * dbu:.3f} um "
                        f"from the nearest substrate tie (limit {LIMIT_UM:.3f} um)")
        elif area.undecided:
            report.fail(f"LU.b N+ near {point_text(x, y, dbu)} could not be decided against the "
                        f"{LIMIT_UM:.3f} um limit with boxes down to {FLOOR_DBU * dbu * 1000:g} nm")


def check(gds_path, cell, layers=None):
    report = Report("latchup")
    report.line(f"latchup {os.path.basename(os.fspath(gds_path))} cell {cell}, "
                f"LU.b limit {LIMIT_UM:.3f} um, drawing shapes")
    try:
        table = tech.layer_table(layers)
        layout, top = load(gds_path, cell)
        measure(layout, top, table, report)
    except (CheckError, tech.KitError) as error:
        report.fail(str(error))
    except Exception as error:
        # an internal error must still end as a failure with a readable line
        report.fail(f"check stopped on {type(error).__name__}: {error}")
    return report.result()


def main(argv=None):
    return command(argv, "python -m dubsy.checks.latchup",
                   "Measure LU.b: every part of N+ outside an n-well within 20 um of a substrate tie.",
                   check)


if __name__ == "__main__":
    sys.exit(main())
