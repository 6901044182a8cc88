"""Switching quad: four NMOS switches in a common-centroid array with a guard ring and a shielded LO channel."""

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from . import pcells, tech
from .writer import Writer

# drain, gate and source of each switch
SWITCHES = {
    "A": ("ifp", "lop", "sp"),
    "B": ("ifn", "lon", "sp"),
    "C": ("ifn", "lop", "sn"),
    "D": ("ifp", "lon", "sn"),
}
SWITCH_ORDER = "ABCD"

# Each pattern is mirror-symmetric and the lower row is shifted by half a pitch,
# so all four switches share one centroid.
UPPER_PATTERN = "ABCDDCBA"
LOWER_PATTERN = "CDABBADC"

# Track order nearest the row first. The lower channel swaps each pair, so every
# drain-to-source coupling of one switch has its twin on the other channel.
CHANNEL_NETS = (("sp", "sn", "ifp", "ifn"), ("sn", "sp", "ifn", "ifp"))
LO_TRACKS = ("vss", "lop", "vss", "lon", "vss")

ACTIV_GAP = 290          # between unit devices
GATE_PAD_NEAR = 180      # Metal1 gate pad starts this far beyond the Activ edge
GATE_PAD_FAR = 440
SD_FIRST_TRACK = 900
SD_TRACK_PITCH = 600
SD_TRACK_WIDTH = 300
LO_FIRST_TRACK = 1100
LO_TRACK_PITCH = 700
LO_TRACK_WIDTH = 300
PLANE_MARGIN = 400       # ground plane beyond the outer LO tracks
PLANE_HOLE = 1000        # opening around each landing pad
DUMMY_BAR = (200, 400)   # dummy tie bar, beyond the Activ edge
RING_ACTIV = 400
RING_CONT_STEP = 500
RING_CLEARANCE = 700     # ring Activ to the nearest device Activ
RING_SD_CLEARANCE = 550  # ring Activ to the outer channel track
PSD_OVERHANG = 100
STRAP_WIDTH = 700


def _round_up(value, step):
    return int(-(-value // step) * step)


class Unit:
    """Geometry of one SG13_dev nmos finger, read from the PCell itself."""

    def __init__(self, width_um, length_um):
        self.params = {"model": "sg13_lv_nmos", "w": f"{width_um:g}u", "l": f"{length_um:g}u", "ng": "1"}
        layout = pcells.new_layout()
        cell = pcells.pcell(layout, "nmos", self.params)
        activ = db.Region(pcells.boxes(layout, cell, "Activ")).merged()
        poly = pcells.boxes(layout, cell, "GatPoly")
        metal = pcells.boxes(layout, cell, "Metal1")
        if activ.count() != 1 or len(poly) != 1 or len(metal) != 2:
            raise pcells.KitError(f"unexpected nmos PCell shapes for {self.params}")
        self.activ = activ.bbox()
        self.gate = poly[0]
        self.source, self.drain = metal
        self.width = self.activ.width()
        self.height = self.activ.height()
        self.gate_x = self.gate.center().x
        self.pitch = _round_up(self.width + ACTIV_GAP, 20)
        self.template = NativeInstanceTemplate(
            libname="SG13_dev", cellname="nmos",
            bbox=np.array([[self.activ.left, self.activ.bottom], [self.activ.right, self.activ.top]]),
            pins={name: Pin(xy=np.array([[box.left, box.bottom], [box.right, box.top]]),
                            layer=["Metal1", "pin"], netname=name)
                  for name, box in (("S", self.source), ("D", self.drain))},
        )


def _grid(name, elements, period=None):
    elements = sorted(set(int(value) for value in elements))
    if period is None:
        scope = [elements[0], elements[-1] + 1]
    else:
        scope = [0, period]
        elements = sorted(set(value % period for value in elements))
    return OneDimGrid(name=name, scope=scope, elements=np.array(elements))


def _routing_grid(name, vgrid, hgrid, vlayer, hlayer, vwidth, hwidth, via):
    nv, nh = len(vgrid.elements), len(hgrid.elements)
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CM([vwidth] * nv), hwidth=CM([hwidth] * nh),
        vextension=CM([0] * nv), hextension=CM([tech.VIA_PAD // 2] * nh),
        vextension0=CM([tech.VIA_PAD // 2] * nv), hextension0=CM([tech.VIA_PAD // 2] * nh),
        vlayer=CM([[vlayer, "drawing"]] * nv, dtype=object),
        hlayer=CM([[hlayer, "drawing"]] * nh, dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]] * nv, dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]] * nh, dtype=object),
        viamap=CMA(elements=[[via] * nh] * nv, dtype=object),
        xcolor=CM([None] * nv, dtype=object), ycolor=CM([None] * nh, dtype=object),
        primary_grid="horizontal",
    )


def _snap(grid, x, upward=True):
    """Nearest grid line at or beyond x."""
    period = grid.range[1] - grid.range[0]
    base = (x - grid.range[0]) // period * period + grid.range[0]
    lines = sorted(base + offset * period + element - grid.range[0]
                   for offset in (-1, 0, 1) for element in grid.elements)
    if upward:
        return int(min(line for line in lines if line >= x))
    return int(max(line for line in lines if line <= x))


def _mn(grid, x, y):
    m = grid.vgrid.phy2abs(int(x))
    n = grid.hgrid.phy2abs(int(y))
    if m is None or n is None:
        raise ValueError(f"point ({x}, {y}) is off the grid {grid.name}")
    return [int(m), int(n)]


class QuadLayout:
    def __init__(self, switch_width_um, fingers, length_um, name="dubsy_quad"):
        if fingers % 4:
            raise ValueError(f"quad fingers must be a multiple of 4 for the two-row centroid, got {fingers}")
        self.name = name
        self.unit = Unit(switch_width_um / fingers, length_um)
        repeat = fingers // 4
        self.patterns = (UPPER_PATTERN * repeat, LOWER_PATTERN * repeat)
        self.design = Design(name=name, libname="dubsy")
        self._place()
        self._route()

    # placement

    def _place(self):
        unit = self.unit
        pitch = unit.pitch
        self.shift = (0, pitch // 2)
        lower_top = unit.height
        self.lo_tracks = [lower_top + LO_FIRST_TRACK + LO_TRACK_PITCH * k for k in range(len(LO_TRACKS))]
        upper_bottom = self.lo_tracks[-1] + LO_FIRST_TRACK
        self.row_y = (upper_bottom, 0)
        self.lo_edge = (upper_bottom, lower_top)      # Activ edge facing the LO channel
        self.sd_edge = (upper_bottom + unit.height, 0)
        self.sd_tracks = (
            [self.sd_edge[0] + SD_FIRST_TRACK + SD_TRACK_PITCH * k for k in range(4)],
            [self.sd_edge[1] - SD_FIRST_TRACK - SD_TRACK_PITCH * k for k in range(4)],
        )

        placement = PlacementGrid(
            name="quad_rows",
            vgrid=_grid("columns", [0], period=pitch // 2),
            hgrid=_grid("rows", self.row_y),
        )
        self.units = []      # (row, column, switch or None, instance)
        for row, pattern in enumerate(self.patterns):
            for column in range(-1, len(pattern) + 1):
                switch = pattern[column] if 0 <= column < len(pattern) else None
                inst = unit.template.generate(name=f"{switch or 'dummy'}_{row}_{column}", params=dict(unit.params))
                placement.place(inst, [2 * column + row, 1 - row])
                self.design.append(inst)
                self.units.append((row, column, switch, inst))

    def _x(self, inst, local):
        return int(np.asarray(inst.xy)[0]) + local

    # routing

    def _route(self):
        unit = self.unit
        pitch = unit.pitch
        via1 = NativeInstanceTemplate(libname="dubsy_via", cellname="via1")
        via2 = NativeInstanceTemplate(libname="dubsy_via", cellname="via2_pair")
        via12 = NativeInstanceTemplate(libname="dubsy_via", cellname="via12")

        strip_x = [unit.source.center().x + s for s in self.shift] + [unit.drain.center().x + s for s in self.shift]
        gate_x = [unit.gate_x + s for s in self.shift]
        sd_rows = sorted(self.sd_tracks[1]) + [self.sd_edge[1], self.sd_edge[0]] + self.sd_tracks[0]
        sd_v = _grid("strips", strip_x, period=pitch)
        sd_h = _grid("sd_tracks", sd_rows)
        sd = _routing_grid("sd", sd_v, sd_h, "Metal1", "Metal2", unit.source.width(), SD_TRACK_WIDTH, via1)
        straps = _routing_grid("straps", sd_v, sd_h, "Metal3", "Metal2", STRAP_WIDTH, SD_TRACK_WIDTH, via2)
        pad_y = (self.lo_edge[0] - (GATE_PAD_NEAR + GATE_PAD_FAR) // 2, self.lo_edge[1] + (GATE_PAD_NEAR + GATE_PAD_FAR) // 2)
        lo_v = _grid("gates", gate_x, period=pitch)
        lo_h = _grid("lo_tracks", list(pad_y) + self.lo_tracks)
        lo = _routing_grid("lo", lo_v, lo_h, "Metal1", "Metal3", 160, LO_TRACK_WIDTH, via12)

        # source and drain strips into their channel
        track_ends = {}
        for row, column, switch, inst in self.units:
            if switch is None:
                continue
            drain, _, source = SWITCHES[switch]
            for net, pin in ((source, unit.source), (drain, unit.drain)):
                x = self._x(inst, pin.center().x)
                track = self.sd_tracks[row][CHANNEL_NETS[row].index(net)]
                self.design.append(sd.route(mn=[_mn(sd, x, self.sd_edge[row]), _mn(sd, x, track)], via_tag=[False, True]))
                track_ends[(row, net)] = min(track_ends.get((row, net), x), x)

        # channel tracks out to the straps beyond the ring
        self.ring = self._ring_box()
        strap_x = []
        x = self.ring.right + RING_ACTIV + 400 + STRAP_WIDTH // 2
        for _ in CHANNEL_NETS[0]:
            x = _snap(sd_v, x)
            strap_x.append(x)
            x += pitch
        self.strap_x = dict(zip(CHANNEL_NETS[0], strap_x))
        for (row, net), first in track_ends.items():
            track = self.sd_tracks[row][CHANNEL_NETS[row].index(net)]
            self.design.append(sd.route(mn=[_mn(sd, first, track), _mn(sd, self.strap_x[net], track)]))
        for net in CHANNEL_NETS[0]:
            top = self.sd_tracks[0][CHANNEL_NETS[0].index(net)]
            bottom = self.sd_tracks[1][CHANNEL_NETS[1].index(net)]
            self.design.append(straps.route(mn=[_mn(straps, self.strap_x[net], bottom), _mn(straps, self.strap_x[net], top)],
                                            via_tag=[True, True]))

        # gate stubs into the LO channel
        self.taps = []
        for row, column, switch, inst in self.units:
            if switch is None:
                continue
            gate = SWITCHES[switch][1]
            x = self._x(inst, unit.gate_x)
            track = self.lo_tracks[LO_TRACKS.index(gate)]
            self.design.append(lo.route(mn=[_mn(lo, x, pad_y[row]), _mn(lo, x, track)], via_tag=[False, True]))
            self.taps.append((x, track))

        # LO lines between their shields
        left = _snap(lo_v, self.ring.left - RING_ACTIV - 700, upward=False)
        right_line = _snap(lo_v, max(x for x, _ in self.taps) + pitch // 2)
        right_shield = _snap(lo_v, right_line + pitch // 2)
        self.lo_left = left
        for net, track in zip(LO_TRACKS, self.lo_tracks):
            end = right_shield if net == "vss" else right_line
            self.design.append(lo.route(mn=[_mn(lo, left, track), _mn(lo, end, track)]))
        self.lo_right = right_shield

    def _ring_box(self):
        """Inner edge of the ring Activ."""
        lefts, rights = [], []
        for _, _, _, inst in self.units:
            x = int(np.asarray(inst.xy)[0])
            lefts.append(x + self.unit.activ.left)
            rights.append(x + self.unit.activ.right)
        bottom = self.sd_tracks[1][-1] - SD_TRACK_WIDTH // 2 - RING_SD_CLEARANCE
        top = self.sd_tracks[0][-1] + SD_TRACK_WIDTH // 2 + RING_SD_CLEARANCE
        return db.Box(min(lefts) - RING_CLEARANCE, bottom, max(rights) + RING_CLEARANCE, top)

    # drawing

    def write(self, layout=None):
        layout = layout or pcells.new_layout()
        cell = layout.create_cell(self.name)
        out = Writer(layout, cell)
        out.design(self.design)
        self._gate_contacts(out)
        self._dummy_ties(out)
        self._guard_ring(out)
        self._ground_plane(out)
        self._labels(out)
        cell.flatten(-1, True)
        return layout, cell

    def _gate_contacts(self, out):
        unit = self.unit
        for row, column, switch, inst in self.units:
            x = self._x(inst, unit.gate_x)
            edge = self.lo_edge[row]
            sense = -1 if row == 0 else 1
            near, far = sorted((edge + sense * GATE_PAD_NEAR, edge + sense * GATE_PAD_FAR))
            poly_near, poly_far = sorted((edge + sense * (GATE_PAD_NEAR - 20), edge + sense * (GATE_PAD_FAR + 20)))
            out.box("GatPoly", x - 150, poly_near, x + 150, poly_far)
            cont = (near + far) // 2
            out.square("Cont", x, cont, tech.CONT)
            out.box("Metal1", x - 130, near, x + 130, far)

    def _dummy_ties(self, out):
        """Dummy gate, source and drain go to the ring on Metal1."""
        unit = self.unit
        for row, column, switch, inst in self.units:
            if switch is not None:
                continue
            outward = column < 0
            ring_edge = self.ring.left if outward else self.ring.right
            sense = 1 if row == 0 else -1
            edge = self.sd_edge[row]
            bar = sorted((edge + sense * DUMMY_BAR[0], edge + sense * DUMMY_BAR[1]))
            strips = [self._x(inst, unit.source.left), self._x(inst, unit.source.right),
                      self._x(inst, unit.drain.left), self._x(inst, unit.drain.right)]
            for left, right in ((strips[0], strips[1]), (strips[2], strips[3])):
                span = sorted((edge, bar[1] if sense > 0 else bar[0]))
                out.box("Metal1", left, span[0], right, span[1])
            out.box("Metal1", min(ring_edge, strips[0]), bar[0], max(ring_edge, strips[3]), bar[1])

            x = self._x(inst, unit.gate_x)
            lo_sense = -1 if row == 0 else 1
            pad = sorted((self.lo_edge[row] + lo_sense * GATE_PAD_NEAR, self.lo_edge[row] + lo_sense * GATE_PAD_FAR))
            out.box("Metal1", min(ring_edge, x), pad[0], max(ring_edge, x), pad[1])

    def _guard_ring(self, out):
        out.tap_ring(self.ring, RING_ACTIV, "pSD", PSD_OVERHANG, RING_CONT_STEP)

    def _ground_plane(self, out):
        """Metal2 ground under the LO channel, opened at each landing pad."""
        bottom = self.lo_tracks[0] - LO_TRACK_WIDTH // 2 - PLANE_MARGIN
        top = self.lo_tracks[-1] + LO_TRACK_WIDTH // 2 + PLANE_MARGIN
        right = self.ring.right + RING_ACTIV
        plane = db.Region(db.Box(self.lo_left - LO_TRACK_WIDTH // 2, bottom, right, top))
        half = PLANE_HOLE // 2
        holes = db.Region([db.Box(x - half, y - half, x + half, y + half) for x, y in self.taps])
        plane -= holes.merged()
        out.shapes("Metal2").insert(plane)

        # landing pads of one LO net closer than the Metal2 space are joined
        pad = tech.LANDING_PAD // 2
        for track in set(y for _, y in self.taps):
            xs = sorted(x for x, y in self.taps if y == track)
            for first, second in zip(xs, xs[1:]):
                if second - first < tech.LANDING_PAD + tech.MN_SPACE:
                    out.box("Metal2", first - pad, track - pad, second + pad, track + pad)

        # ties down to the ring and up to the shields
        middle = RING_ACTIV // 2
        for y in (self.lo_tracks[0], self.lo_tracks[2], self.lo_tracks[4]):
            for x in (self.ring.left - middle, self.ring.right + middle):
                out.square("Via1", x, y, tech.VIA)
                out.square("Metal1", x, y, tech.VIA_PAD)
            for x in range(self.lo_left + 500, self.lo_right, 1000):
                if not db.Region(db.Box(x - 200, y - 200, x + 200, y + 200)).overlapping(holes).is_empty():
                    continue
                out.square("Via2", x, y, tech.VIA)

    def _labels(self, out):
        half = LO_TRACK_WIDTH // 2
        for net in ("lop", "lon"):
            y = self.lo_tracks[LO_TRACKS.index(net)]
            out.label("Metal3", net, self.lo_left, y - half, self.lo_left + 400, y + half)
        for net, x in self.strap_x.items():
            y = (self.sd_tracks[0][0] + self.sd_tracks[1][0]) // 2
            out.label("Metal3", net, x - STRAP_WIDTH // 2, y - 300, x + STRAP_WIDTH // 2, y + 300)
        middle = RING_ACTIV // 2
        x = (self.ring.left + self.ring.right) // 2
        y = self.ring.bottom - middle
        out.label("Metal1", "vss", x - 500, y - middle, x + 500, y + middle)


def build(sizes, name="dubsy_quad"):
    quad = sizes["quad"]
    return QuadLayout(quad["switch_width_um"], quad["fingers"], quad["length_um"], name=name)
