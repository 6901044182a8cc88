"""Guard-ring closure and LO shield coverage check on a GDS layout."""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from dubsy.checks import common
from dubsy.checks.common import CheckError, Report, build_result, um
from dubsy.layout.tech import layer_of

# Shapes farther than this from an LO edge are not counted as its shield.
# 1.0 um is several times the 0.21 um Metal2..Metal5 minimum spacing.
SHIELD_RANGE_UM = 1.0

GAP_STEP_UM = 0.05
GAP_STEPS_MAX = 400

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")

# Each transform maps one side of a segment onto the top side of a box.
SIDES_HORIZONTAL = (("bottom", kdb.Trans.M0), ("top", kdb.Trans.R0))
SIDES_VERTICAL = (("left", kdb.Trans.R270), ("right", kdb.Trans.R90))


def point_text(point, dbu):
    return common.point_text(point.x, point.y, dbu)


def box_text(box, dbu):
    return f"{point_text(box.p1, dbu)}-{point_text(box.p2, dbu)}"


def net_names(net):
    return set(net.name.split(",")) if net.name else set()


# Layout loading

def load(gds_path, cell_name):
    layout, top = common.load(gds_path, cell_name)
    top.flatten(True)
    return layout, top


class Extraction:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.metal = {}
        self.label = {}
        self.nets_by_metal = {}

        # Conducting layers
        activ = self.deep("Activ")
        gatpoly = self.deep("GatPoly")
        cont = self.deep("Cont")
        # Activ under GatPoly is cut out, so the channel does not join source and drain.
        self.diff = activ - gatpoly
        self.l2n.register(self.diff, "diff")
        conductors = [self.diff, gatpoly, cont]
        for name in METALS:
            region = self.deep(name) + self.deep(name, "pin")
            self.l2n.register(region, name)
            self.metal[name] = region
            self.label[name] = self.l2n.make_text_layer(
                layout.layer(*layer_of(name, "text")), f"{name}.text")
            conductors.append(region)
        vias = [self.deep(name) for name in VIAS]
        conductors.extend(vias)

        # Connections
        for region in conductors:
            self.l2n.connect(region)
        self.l2n.connect(self.diff, cont)
        self.l2n.connect(gatpoly, cont)
        names = list(METALS)
        self.l2n.connect(cont, self.metal[names[0]])
        for index, via in enumerate(vias):
            self.l2n.connect(self.metal[names[index]], via)
            self.l2n.connect(via, self.metal[names[index + 1]])
        for name in names:
            self.l2n.connect(self.metal[name], self.label[name])

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().top_circuit()

    def deep(self, name, purpose="drawing"):
        return self.l2n.make_polygon_layer(self.layout.layer(*layer_of(name, purpose)))

    def flat(self, name):
        return kdb.Region(self.top.begin_shapes_rec(self.layout.layer(*layer_of(name))))

    def nets(self):
        return list(self.circuit.each_net()) if self.circuit else []

    def nets_on(self, region_name):
        if region_name not in self.nets_by_metal:
            region = self.diff if region_name == "diff" else self.metal[region_name]
            found = []
            for net in self.nets():
                shapes = self.l2n.shapes_of_net(net, region, True)
                if not shapes.is_empty():
                    shapes.merge()
                    found.append((net, shapes))
            self.nets_by_metal[region_name] = found
        return self.nets_by_metal[region_name]

    def labels(self, metal_name, text):
        layer = self.layout.layer(*layer_of(metal_name, "text"))
        points = []
        for shape in self.top.shapes(layer).each():
            if shape.is_text() and shape.text_string == text:
                points.append(shape.text_pos)
        return points


# Ground net

def check_ground(extraction, ground, report):
    grounded = []
    for net in extraction.nets():
        names = net_names(net)
        if ground not in names:
            continue
        grounded.append(net)
        others = sorted(names - {ground})
        if others:
            report.fail(f"{ground} is shorted to {', '.join(others)}")

    report.line(f"ground {ground}: {len(grounded)} net(s)")
    if not grounded:
        report.fail(f"no net carries the label {ground}")
    elif len(grounded) > 1:
        report.fail(f"{ground} is split into {len(grounded)} unconnected nets")


# Guard rings

@dataclass
class RingKind:
    name: str
    devices: str
    gate_layers: str
    ring_layers: str
    net: str
    required: bool


def holes_of(region):
    holes = kdb.Region()
    for polygon in region.each():
        for index in range(polygon.holes()):
            holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return holes


def probes_at(points):
    probes = kdb.Region()
    for point in points:
        probes.insert(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return probes


def closing_size(region, targets, dbu):
    """Smallest sizing that closes the most targets into holes, and that count.

    The sizing is done on the layout scaled by two, so it equals the widest
    opening closed, in dbu. An opening of one dbu is then still measured as one.
    """
    doubled = kdb.ICplxTrans(2.0)
    region = region.transformed(doubled)
    probes = probes_at([doubled * point for point in targets])

    # The holes are grown back by the same amount, so the test stays true for a
    # wide range of sizes and does not depend on the gate clearance. sized()
    # leaves separate pieces unmerged where they come to overlap, so we merge.
    def closed(size):
        grown = region.sized(size).merged()
        return probes.inside(holes_of(grown).sized(size)).count()

    box = region.bbox()
    limit = min(box.width(), box.height()) // 2
    step = max(2 * int(round(GAP_STEP_UM / dbu)), limit // GAP_STEPS_MAX, 1)

    best, best_size, low = 0, None, 0
    previous = 0
    size = step
    while size <= limit:
        count = closed(size)
        if count > best:
            best, best_size, low = count, size, previous
            if best == len(targets):
                break
        previous = size
        size += step
    if not best:
        return None, 0

    high = best_size
    while high - low > 1:
        middle = (low + high) // 2
        if closed(middle) >= best:
            high = middle
        else:
            low = middle
    return high, best


def ring_gap(region, targets, dbu):
    """Widest opening that keeps the ring from closing around targets, in dbu, or None."""
    size, count = closing_size(region, targets, dbu)
    return size if count == len(targets) else None


def open_rings(pieces, centers, dbu):
    """Open pieces grouped by the centers that they close around when grown, as index lists."""
    if not pieces or not centers:
        return []
    region = pieces_region(pieces)
    size, _ = closing_size(region, centers, dbu)
    if size is None:
        return []

    # size applies to the doubled layout
    doubled = kdb.ICplxTrans(2.0)
    groups = []
    for polygon in region.transformed(doubled).sized(size).merged().each():
        grown = kdb.Region(polygon)
        holes = holes_of(grown).sized(size)
        inside = [index for index, center in enumerate(centers)
                  if not probes_at([doubled * center]).inside(holes).is_empty()]
        if not inside:
            continue
        members = [index for index, piece in enumerate(pieces)
                   if not kdb.Region(piece).transformed(doubled).interacting(grown).is_empty()]
        groups.append((members, inside))
    return groups


def nmos_kind(extraction, ground):
    nwell = extraction.flat("NWell")
    gates = (extraction.flat("GatPoly") & extraction.flat("Activ")) - nwell
    ring = (extraction.flat("Activ") & extraction.flat("pSD")) - nwell
    kind = RingKind("p+", "NMOS", "GatPoly over Activ outside NWell",
                    "Activ and pSD outside NWell", ground, required=True)
    return kind, gates.merged(), list(ring.merged().each())


def pmos_kind(extraction, supply):
    nwell = extraction.flat("NWell")
    activ = extraction.flat("Activ")
    psd = extraction.flat("pSD")
    gates = (extraction.flat("GatPoly") & activ & psd & nwell).merged()

    # The kit's ntap1 draws no nSD, because Activ without pSD is n+ anyway.
    # A tie counts if it touches the well or spans a PMOS gate from outside it.
    centers = [gate.bbox().center() for gate in gates.each()]
    pieces = []
    for piece in (activ - psd).merged().each():
        region = kdb.Region(piece)
        if (not region.interacting(nwell).is_empty()
                or any(piece.bbox().contains(center) for center in centers)):
            pieces.append(piece)
    kind = RingKind("n+", "PMOS", "GatPoly over Activ and pSD in NWell",
                    "Activ without pSD in or around NWell", supply, required=False)
    return kind, gates, pieces


def check_ring(extraction, kind, gates, pieces, report):
    dbu = extraction.dbu
    gate_list = sorted(gates.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
    centers = [gate.bbox().center() for gate in gate_list]
    total = len(gate_list)
    if not total and not kind.required:
        report.line(f"gates: no {kind.devices} gate, no {kind.name} ring needed")
        return
    report.line(f"gates: {total} {kind.devices}")
    if not total:
        report.fail(f"no {kind.devices} gates ({kind.gate_layers}) found")
    if not pieces:
        report.fail(f"no {kind.name} ring ({kind.ring_layers}) found")
        return

    # closed pieces
    enclosed = [False] * total
    rings = []
    loose = []
    for piece in pieces:
        inside = []
        if piece.holes():
            holes = holes_of(kdb.Region(piece))
            inside = [index for index, gate in enumerate(gate_list)
                      if kdb.Region(gate).not_inside(holes).is_empty()]
        for index in inside:
            enclosed[index] = True
        if inside:
            rings.append(([piece], inside, 0, True))
        else:
            loose.append(piece)

    # open rings, measured for the gates that no closed piece holds
    free = [index for index in range(total) if not enclosed[index]]
    grouped = set()
    claimed = set()
    for members, found in open_rings(loose, [centers[index] for index in free], dbu):
        group = [loose[member] for member in members]
        group_gates = [free[index] for index in found]
        gap = ring_gap(pieces_region(group), [centers[index] for index in group_gates], dbu)
        rings.append((group, group_gates, gap, False))
        grouped.update(members)
        claimed.update(group_gates)
    for number, piece in enumerate(loose):
        if number in grouped:
            continue
        if piece.holes():
            rings.append(([piece], [], 0, True))
            continue
        nearby = [index for index in free
                  if index not in claimed and piece.bbox().contains(centers[index])]
        rings.append(([piece], nearby, None, False))

    accounted = list(enclosed)
    rings.sort(key=lambda ring: (ring_box(ring[0]).left, ring_box(ring[0]).bottom))
    for number, (group, group_gates, gap, closed) in enumerate(rings, start=1):
        box = ring_box(group)
        label = f"{kind.name} ring {number}"
        if closed:
            gap_text = "gap 0.000 um"
        elif gap is not None:
            gap_text = f"gap {um(gap, dbu)} um"
        elif group_gates:
            gap_text = "open, does not close around its gates"
        else:
            gap_text = "open strip, no gates inside its extent"
        if len(group) > 1:
            gap_text += f" in {len(group)} pieces"

        region = pieces_region(group)
        names = sorted({net.expanded_name() for net, shapes in extraction.nets_on("diff")
                        if not shapes.interacting(region).is_empty()})
        net_text = ", ".join(names) if names else "none"
        inside = len(group_gates) if closed else 0
        report.line(f"{label} {box_text(box, dbu)}: {gap_text}, "
                    f"encloses {inside} of {total} gates, net {net_text}")

        if not group_gates:
            continue
        if not closed:
            for index in group_gates:
                accounted[index] = True
            if gap is None:
                report.fail(f"{label} is open and does not close around its gates")
            else:
                report.fail(f"{label} is open, gap {um(gap, dbu)} um")
        if names != [kind.net]:
            report.fail(f"{label} is on net {net_text}, not {kind.net}")

    for index, center in enumerate(centers):
        if not accounted[index]:
            report.fail(f"{kind.devices} gate at {point_text(center, dbu)} um "
                        f"is outside every closed {kind.name} ring")


def pieces_region(pieces):
    region = kdb.Region()
    for piece in pieces:
        region.insert(piece)
    return region


def ring_box(pieces):
    box = kdb.Box()
    for piece in pieces:
        box += piece.bbox()
    return box


# LO shields

def segments_of(polygon):
    if polygon.is_box():
        return [polygon.bbox()], False
    if not polygon.is_rectilinear():
        return None, True
    options = [polygon.decompose_trapezoids(mode)
               for mode in (kdb.Polygon.TD_htrapezoids, kdb.Polygon.TD_vtrapezoids)]
    pieces = min(options, key=len)
    return [piece.bbox() for piece in pieces], True


def side_coverage(box, transform, lo_net, extraction, metal_name, ground):
    """Covered length, run length and length facing each foreign net, in dbu."""
    reach = int(round(SHIELD_RANGE_UM / extraction.dbu))
    local = box.transformed(transform)
    # The window reaches past the segment ends to find the same net around a corner.
    # One dbu more, so a shape exactly at the range still overlaps the window.
    window_local = kdb.Box(local.left - reach, local.top, local.right + reach, local.top + reach + 1)
    window = window_local.transformed(transform.inverted())
    window_region = kdb.Region(window)

    spans = []
    for net, shapes in extraction.nets_on(metal_name):
        if not shapes.bbox().overlaps(window):
            continue
        clipped = (shapes & window_region).transformed(transform)
        if clipped.is_empty():
            continue
        if net.cluster_id == lo_net.cluster_id:
            kind = "own"
        elif ground in net_names(net):
            kind = "ground"
        else:
            kind = net.expanded_name()
        for polygon in clipped.each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                part = piece.bbox()
                spans.append((part.left, part.right, part.bottom - local.top, kind))
                # A shield cannot follow an inner corner of the LO line, so the
                # run within reach of another piece of the same net counts as
                # covered, but only where no nearer shape is found.
                if kind == "own":
                    spans.append((part.left - reach, part.right + reach, reach + 1, "own"))

    start, stop = local.left, local.right
    edges = sorted({start, stop} | {value for span in spans for value in span[:2]
                                    if start < value < stop})
    covered = 0
    facing = {}
    for left, right in zip(edges, edges[1:]):
        above = [span for span in spans if span[0] <= left and span[1] >= right]
        if not above:
            continue
        kind = min(above, key=lambda span: span[2])[3]
        if kind in ("own", "ground"):
            covered += right - left
        else:
            facing[kind] = facing.get(kind, 0) + right - left
    return covered, stop - start, facing


def check_lo(extraction, name, ground, report):
    dbu = extraction.dbu
    carriers = [metal for metal in METALS if extraction.labels(metal, name)]
    if not carriers:
        report.line(f"lo {name}: no label")
        report.fail(f"LO net {name} has no label on any metal")
        return

    metal = carriers[-1]
    nets = {}
    for point in extraction.labels(metal, name):
        net = extraction.l2n.probe_net(extraction.metal[metal], point)
        if net is None:
            report.fail(f"label {name} at {point_text(point, dbu)} um is not on a {metal} shape")
        else:
            nets[net.cluster_id] = net
    report.line(f"lo {name}: routing layer {metal}, {len(nets)} net(s)")
    if len(nets) > 1:
        report.fail(f"LO net {name} is split into {len(nets)} unconnected pieces on {metal}")

    for net in nets.values():
        others = sorted(net_names(net) - {name})
        if others:
            report.fail(f"LO net {name} is shorted to {', '.join(others)}")

        shapes = extraction.l2n.shapes_of_net(net, extraction.metal[metal], True).merged()
        polygons = sorted(shapes.each(), key=lambda polygon: (polygon.bbox().left,
                                                              polygon.bbox().bottom))
        number = 0
        for polygon in polygons:
            boxes, decomposed = segments_of(polygon)
            if boxes is None:
                report.line(f"{name} polygon {box_text(polygon.bbox(), dbu)}: not Manhattan")
                report.fail(f"{name} has a non-Manhattan polygon at "
                            f"{box_text(polygon.bbox(), dbu)} that cannot be measured")
                continue
            for box in boxes:
                number += 1
                horizontal = box.width() >= box.height()
                sides = SIDES_HORIZONTAL if horizontal else SIDES_VERTICAL
                run = box.width() if horizontal else box.height()
                results = []
                for side, transform in sides:
                    covered, length, facing = side_coverage(
                        box, transform, net, extraction, metal, ground)
                    results.append(f"{side} {um(covered, dbu)} of {um(length, dbu)} um")
                    if length - covered > 1:
                        report.fail(side_failure(name, number, side, covered, length,
                                                 facing, ground, dbu))
                note = ", decomposed from a non-rectangular polygon" if decomposed else ""
                report.line(f"{name} segment {number} {box_text(box, dbu)} "
                            f"{'horizontal' if horizontal else 'vertical'}, "
                            f"run {um(run, dbu)} um: {', '.join(results)}{note}")


def side_failure(name, number, side, covered, length, facing, ground, dbu):
    text = f"{name} segment {number} {side} side: shield covers {um(covered, dbu)} of {um(length, dbu)} um"
    for net_name, span in sorted(facing.items()):
        text += f", {um(span, dbu)} um faces net {net_name} instead of {ground}"
    empty = length - covered - sum(facing.values())
    if empty > 1:
        text += f", {um(empty, dbu)} um has no shape within {SHIELD_RANGE_UM:.3f} um"
    return text


# Entry points

def lo_names(text):
    """LO net names from a comma-separated list. A blank list asks for none."""
    if not text.strip():
        return []
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise CheckError(f"LO list '{text}' has an empty name")
    return names


def check(gds_path, cell, lo_nets=("lop", "lon"), ground="vss", supply="vdd"):
    report = Report("ring_shield")
    report.line(f"ring_shield {os.path.basename(os.fspath(gds_path))} cell {cell}, "
                f"shield range {SHIELD_RANGE_UM:.3f} um")
    try:
        if isinstance(lo_nets, str):
            lo_nets = lo_names(lo_nets)
        layout, top = load(gds_path, cell)
        extraction = Extraction(layout, top)
        check_ground(extraction, ground, report)
        for kind, gates, pieces in (nmos_kind(extraction, ground),
                                    pmos_kind(extraction, supply)):
            check_ring(extraction, kind, gates, pieces, report)
        if not lo_nets:
            report.line("lo: no LO net asked for, shields not checked")
        for name in lo_nets:
            check_lo(extraction, name, ground, report)
    except CheckError as error:
        report.fail(str(error))
    except Exception as error:
        # An internal error must still end as a failure with a readable line.
        report.fail(f"check stopped on {type(error).__name__}: {error}")
    return report.result()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dubsy.checks.ring_shield",
        description="Check guard-ring closure and LO shield coverage in a GDS layout.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", required=True, help="top cell")
    parser.add_argument("--lo", default="lop,lon",
                        help='comma-separated LO net names, "" for a cell without LO')
    parser.add_argument("--ground", default="vss", help="ground net name")
    parser.add_argument("--supply", default="vdd", help="supply net of the n+ ring")
    parser.add_argument("--report", help="also write the printed lines to this file")
    args = parser.parse_args(argv)

    result = check(args.gds, args.cell, args.lo, args.ground, args.supply)

    if args.report:
        try:
            with open(args.report, "w", encoding="utf-8") as handle:
                handle.write("\n".join(result.lines) + "\n")
        except OSError as error:
            failures = result.failures + [f"cannot write report {args.report}: {error.strerror}"]
            measured = result.lines[:len(result.lines) - len(result.failures) - 1]
            result = build_result("ring_shield", measured, failures)

    for line in result.lines:
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
