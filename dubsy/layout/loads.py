"""IF loads: the two rppd loads, the IF capacitors and the PMOS bleed units, mirrored about x = 0."""

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import PlacementGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from .. import netlist
from . import pcells, tech
from .quad import _grid, _mn, _round_up, _routing_grid
from .writer import Writer

# drain net of each side of the bleed array; D is an end dummy, tied off to vdd
SIDES = {"A": "ifp", "B": "ifn"}
DUMMY = "D"

# Metal2 tracks of each outer channel, nearest the row first. We keep one order in
# both channels: with the lower pair swapped, Magic gave ifp 3.17 fF to pbias and
# ifn 1.75 fF, and with one order 2.36 fF and 2.55 fF.
CHANNEL_NETS = (("ifp", "ifn"), ("ifp", "ifn"))

UNIT_GAP = 600           # Activ to Activ between bleed units
GATE_CHANNEL = 1400      # between the two rows, for both rows' gate bars
GATE_BAR = (300, 600)    # poly bar beyond the Activ edge
CONT_STEP = 400
TRACK_FIRST = 700
TRACK_PITCH = 600
TRACK_WIDTH = 300
PBIAS_WIDTH = 400
VDD_STUB_WIDTH = 400
RING_WIDTH = 400
IMPLANT_OVERHANG = 100
CONT_STEP_RING = 500
N_RING_CLEARANCE = 1000  # bleed Activ to the n+ ring Activ, across
N_RING_TRACK_SPACE = 600 # outer track edge to the n+ ring Activ
NWELL_OVERHANG = 500
RISER_WIDTH = 600
PORT_WIDTH = 600
RISER_CLEARANCE = 1200   # NWell edge to the ifp and ifn risers
P_RING_MARGIN = 1500     # p+ ring to the resistors and to the NWell
P_RING_RISER_SPACE = 2000
LOAD_GAP = 2000          # between the two resistor bodies
WELL_TO_LOAD = 2000
LOAD_STRAP = 1000        # Metal1 from a resistor's top contact to the n+ ring
LOAD_VIA_STEP = 500
LOAD_M2 = 400
DUMMY_TIE = 500          # Metal1 from a dummy resistor's contacts to the p+ ring
DUMMY_TIE_SPACE = 600    # dummy poly to its tie
BUS_WIDTH = 600
BUS_ABOVE_RING = 1500
PLATE_ABOVE_BUS = 1300   # bus centre to the Metal5 plates
PLATE_GAP = 1200         # Metal5 plate to plate, at least
GROUND_FROM_RISER = 1500 # riser to the vss stack under Cif_p and Cif_n
TAB_WIDTH = 2000         # TopMetal1 tab off a top plate
TAB_INTO_PLATE = 1000
PAD_M5 = 1000
TOP_VIA = 420
M5_TAB = 1000
IF_TAB_INSET = 3000      # Cif's tabs, in from its MIM edges
STACK_PAD = 400


class BleedUnit:
    """Geometry of one SG13_dev pmos unit, read from the PCell."""

    def __init__(self, unit):
        fingers = int(unit["ng"])
        finger = float(unit["w"]) / fingers
        if finger < 0.3 and round(finger * 1000) % 10:
            raise ValueError(f"bleed finger of {finger:g} um is under 0.3 um and no multiple of 10 nm")
        self.params = {"model": "sg13_lv_pmos", "w": f"{unit['w']}u", "l": f"{unit['l']}u", "ng": str(fingers)}
        layout = pcells.new_layout()
        cell = pcells.pcell(layout, "pmos", self.params)
        activ = db.Region(pcells.boxes(layout, cell, "Activ")).merged()
        poly = db.Region(pcells.boxes(layout, cell, "GatPoly")).merged()
        metal = db.Region(pcells.boxes(layout, cell, "Metal1")).merged()
        if activ.count() != 1 or poly.count() != fingers or metal.count() != fingers + 1:
            raise pcells.KitError(f"unexpected pmos PCell shapes for {self.params}")
        self.activ = activ.bbox()
        if self.activ.left != 0 or self.activ.bottom != 0:
            raise pcells.KitError(f"pmos PCell Activ does not start at the origin for {self.params}")
        self.gates = sorted((polygon.bbox() for polygon in poly.each()), key=lambda box: box.left)
        self.strips = sorted((polygon.bbox() for polygon in metal.each()), key=lambda box: box.left)
        self.width = self.activ.width()
        self.height = self.activ.height()
        self.pitch = _round_up(self.width + UNIT_GAP, 20)
        pins = {}
        for index, strip in enumerate(self.strips):
            pins[f"S{index}"] = Pin(xy=np.array([[strip.left, strip.bottom], [strip.right, strip.top]]),
                                    layer=["Metal1", "pin"], netname="vdd" if index % 2 == 0 else "drain")
        self.template = NativeInstanceTemplate(
            libname="SG13_dev", cellname="pmos",
            bbox=np.array([[0, 0], [self.width, self.height]]), pins=pins)


class LoadsLayout:
    def __init__(self, context, name="dubsy_loads"):
        self.name = name
        self.context = context
        self.unit = BleedUnit(context["bleed"]["unit"])
        count = context["bleed"]["count"]
        self.count = count
        # Each row alternates the sides and the lower row starts on the other side, so
        # both sides share one centroid. With an even count the mirror about x = 0 also
        # maps every ifp unit onto an ifn unit.
        upper = "".join("AB"[index % 2] for index in range(count))
        lower = "".join("BA"[index % 2] for index in range(count))
        self.patterns = (DUMMY + upper + DUMMY, DUMMY + lower + DUMMY)
        self.load_params = {"w": f"{context['load']['w']}u", "l": f"{context['load']['l']}u", "b": "0"}
        self.if_cap = _nm(context["if_cap"])
        self.cm_cap = _nm(context["cm_cap"])
        self.design = Design(name=name, libname="dubsy")
        self.devices = []     # (name, nets)
        self._floorplan()
        self._place()
        self._route()

    # floorplan, bottom up

    def _floorplan(self):
        unit = self.unit
        layout = pcells.new_layout()
        load = pcells.pcell(layout, "rppd", self.load_params)
        self.load_box = load.bbox()
        terminals = pcells.boxes(layout, load, "Metal1")
        if len(terminals) != 2:
            raise pcells.KitError(f"unexpected rppd PCell terminals for {self.load_params}")
        self.load_terminals = sorted(terminals, key=lambda box: box.bottom)
        self.load_width = _nm(self.context["load"]["w"])

        # p+ ring and the resistors
        self.p_bottom = IMPLANT_OVERHANG
        self.load_y = self.p_bottom + RING_WIDTH + P_RING_MARGIN - self.load_box.bottom
        self.load_x = (LOAD_GAP + self.load_width) // 2
        load_top = self.load_y + self.load_box.top

        # n+ ring and the two rows
        self.nwell_bottom = load_top + WELL_TO_LOAD
        n_outer_bottom = self.nwell_bottom + NWELL_OVERHANG
        n_inner_bottom = n_outer_bottom + RING_WIDTH
        lower_tracks = [n_inner_bottom + N_RING_TRACK_SPACE + TRACK_WIDTH // 2 + TRACK_PITCH * k for k in (1, 0)]
        self.row_y = [0, lower_tracks[1] + TRACK_FIRST]
        self.row_y[0] = self.row_y[1] + unit.height + GATE_CHANNEL
        upper_top = self.row_y[0] + unit.height
        upper_tracks = [upper_top + TRACK_FIRST + TRACK_PITCH * k for k in (0, 1)]
        self.tracks = (upper_tracks, [lower_tracks[1], lower_tracks[0]])
        n_inner_top = upper_tracks[1] + TRACK_WIDTH // 2 + N_RING_TRACK_SPACE
        self.gate_y = self.row_y[1] + unit.height + GATE_CHANNEL // 2

        half_row = (self.count + 1) * unit.pitch // 2 + unit.width // 2
        n_inner_x = half_row + N_RING_CLEARANCE
        self.n_ring = db.Box(-n_inner_x, n_inner_bottom, n_inner_x, n_inner_top)
        self.nwell = self.n_ring.enlarged(RING_WIDTH + NWELL_OVERHANG, RING_WIDTH + NWELL_OVERHANG)

        # risers and the p+ ring; the ring reaches under the capacitor row
        self.riser_x = self.nwell.right + RISER_CLEARANCE
        reach = self.if_cap // 2 + PLATE_GAP + self.cm_cap + 1800
        self.plate_gap = PLATE_GAP + max(0, self.riser_x + GROUND_FROM_RISER + 600 - reach)
        self.plate_half = reach - PLATE_GAP + self.plate_gap
        p_inner_x = max(self.riser_x + P_RING_RISER_SPACE, self.plate_half - RING_WIDTH)
        p_inner_top = self.nwell.top + P_RING_MARGIN
        self.p_ring = db.Box(-p_inner_x, self.p_bottom + RING_WIDTH, p_inner_x, p_inner_top)

        # capacitor row
        self.bus_y = p_inner_top + RING_WIDTH + IMPLANT_OVERHANG + BUS_ABOVE_RING
        self.plate_y = self.bus_y + PLATE_ABOVE_BUS

    # bleed units

    def _place(self):
        unit = self.unit
        pitch = unit.pitch
        first = -((self.count + 1) * pitch) // 2 - unit.width // 2
        self.columns = _grid("bleed_columns", [first], period=pitch)
        placement = PlacementGrid(name="bleed_rows", vgrid=self.columns, hgrid=_grid("bleed_rows", self.row_y))
        base = first // pitch
        self.units = []   # (row, column, side, instance)
        for row, pattern in enumerate(self.patterns):
            for column, side in enumerate(pattern):
                inst = unit.template.generate(name=f"{side}_{row}_{column}", params=dict(unit.params))
                placement.place(inst, [base + column, row])
                self.design.append(inst)
                self.units.append((row, column, side, inst))
        self.active = [item for item in self.units if item[2] != DUMMY]
        numbers = {"A": 0, "B": 0}
        for row, column, side, inst in sorted(self.active, key=lambda item: (item[2], item[0], item[1])):
            numbers[side] += 1
            net = SIDES[side]
            self.devices.append((f"Pbleed_{net[-1]}{numbers[side]}", {"d": net, "g": "pbias", "s": "vdd", "b": "vdd"}))

    def _x(self, inst, local):
        return int(np.asarray(inst.xy)[0]) + local

    def _route(self):
        unit = self.unit
        pitch = unit.pitch
        via1 = NativeInstanceTemplate(libname="dubsy_via", cellname="via1")

        strip_x = [self._x(self.units[0][3], strip.center().x) for strip in unit.strips]
        ring_middle = (self.n_ring.bottom - RING_WIDTH // 2, self.n_ring.top + RING_WIDTH // 2)
        rows = sorted(self.tracks[1]) + [self.row_y[1], self.row_y[0] + unit.height] + self.tracks[0] + list(ring_middle)
        vgrid = _grid("strips", strip_x + [self.riser_x, -self.riser_x], period=pitch)
        self.strip_grid = _routing_grid("strips", vgrid, _grid("tracks", rows), "Metal1", "Metal2",
                                        unit.strips[0].width(), TRACK_WIDTH, via1)
        grid = self.strip_grid

        # drains onto their tracks, sources to the n+ ring
        spans = {}
        for row, column, side, inst in self.units:
            edge = self.row_y[0] + unit.height if row == 0 else self.row_y[1]
            net = SIDES.get(side)
            for index, strip in enumerate(unit.strips):
                x = self._x(inst, strip.center().x)
                if index % 2 and net:
                    track = self.tracks[row][CHANNEL_NETS[row].index(net)]
                    self.design.append(grid.route(mn=[_mn(grid, x, edge), _mn(grid, x, track)], via_tag=[False, True]))
                    spans.setdefault((row, net), []).append(x)
                else:
                    self.design.append(grid.route(mn=[_mn(grid, x, edge), _mn(grid, x, ring_middle[1 - row])]))

        # tracks out to the risers, ifp to the left and ifn to the right, each over both rows' drains
        for (row, net), xs in spans.items():
            track = self.tracks[row][CHANNEL_NETS[row].index(net)]
            both = spans[(0, net)] + spans[(1, net)]
            inner = max(both) if net == "ifp" else min(both)
            outer = -self.riser_x if net == "ifp" else self.riser_x
            self.design.append(grid.route(mn=[_mn(grid, inner, track), _mn(grid, outer, track)]))

    # drawing

    def write(self, layout=None):
        layout = layout or pcells.new_layout()
        cell = layout.create_cell(self.name)
        out = Writer(layout, cell)
        out.design(self.design)
        self._bleed_gates(out)
        self._bleed_wells(out)
        self._loads(out, layout)
        self._capacitors(out, layout)
        self._risers(out)
        self._substrate_ring(out)
        self._supplies(out)
        self._labels(out)
        cell.flatten(-1, True)
        return layout, cell

    def _bleed_gates(self, out):
        unit = self.unit
        for row, column, side, inst in self.units:
            sense = -1 if row == 0 else 1
            edge = self.row_y[0] if row == 0 else self.row_y[1] + unit.height
            near, far = sorted((edge + sense * GATE_BAR[0], edge + sense * GATE_BAR[1]))
            left = self._x(inst, unit.gates[0].left)
            right = self._x(inst, unit.gates[-1].right)
            out.box("GatPoly", left, near, right, far)
            for gate in unit.gates:
                x0, x1 = self._x(inst, gate.left), self._x(inst, gate.right)
                out.box("GatPoly", x0, min(edge, near), x1, max(edge, far))
            middle = (near + far) // 2
            span = right - left - 2 * (tech.CONT // 2 + 70)
            steps = max(span // CONT_STEP, 0)
            start = (left + right) // 2 - steps * CONT_STEP // 2
            for k in range(steps + 1):
                out.square("Cont", start + k * CONT_STEP, middle, tech.CONT)

        # one Metal1 strap over the active gate bars, with Via1 up to the pbias line
        left = min(self._x(inst, unit.gates[0].left) for *_, inst in self.active)
        right = max(self._x(inst, unit.gates[-1].right) for *_, inst in self.active)
        bottom = self.row_y[1] + unit.height + GATE_BAR[0]
        top = self.row_y[0] - GATE_BAR[0]
        out.box("Metal1", left, bottom, right, top)
        for row, column, side, inst in self.active:
            if row == 0:
                out.square("Via1", self._x(inst, unit.width // 2), self.gate_y, tech.VIA)

        # dummy gates across to the n+ ring
        for row, column, side, inst in self.units:
            if side != DUMMY or row:
                continue
            ring = self.n_ring.left - RING_WIDTH // 2 if column == 0 else self.n_ring.right + RING_WIDTH // 2
            x0, x1 = self._x(inst, unit.gates[0].left), self._x(inst, unit.gates[-1].right)
            out.box("Metal1", min(ring, x0), bottom, max(ring, x1), top)

    def _bleed_wells(self, out):
        unit = self.unit
        left = min(self._x(inst, 0) for *_, inst in self.units)
        right = max(self._x(inst, unit.width) for *_, inst in self.units)
        out.box("pSD", left - 180, self.row_y[1] - 300, right + 180, self.row_y[0] + unit.height + 300)
        out.shapes("NWell").insert(self.nwell)
        self._ring(out, self.n_ring, "nSD")

    def _ring(self, out, inner, implant):
        out.tap_ring(inner, RING_WIDTH, implant, IMPLANT_OVERHANG, CONT_STEP_RING)

    def _loads(self, out, layout):
        variant = pcells.pcell(layout, "rppd", self.load_params)
        bottom, top = self.load_terminals
        y0, y1 = self.load_y + bottom.bottom, self.load_y + bottom.top
        middle = (y0 + y1) // 2
        ring = self.p_ring.bottom - RING_WIDTH // 2
        self.load_bodies = {}
        for sense, net in ((-1, "ifp"), (1, "ifn")):
            x = sense * self.load_x - self.load_width // 2
            out.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.Vector(x, self.load_y))))
            self.devices.append((f"Rload_{net[-1]}", {"plus": "vdd", "minus": net, "body": "vss"}))
            self.load_bodies[net] = db.Box(x, self.load_y, x + self.load_width, self.load_y + _nm(self.context["load"]["l"]))

            # top contact up to the n+ ring, bottom contact across to its riser on Metal2
            centre = sense * self.load_x
            out.box("Metal1", centre - LOAD_STRAP // 2, self.load_y + top.top - 100,
                    centre + LOAD_STRAP // 2, self.n_ring.bottom - RING_WIDTH // 2)
            for offset in (-LOAD_VIA_STEP, 0, LOAD_VIA_STEP):
                out.square("Via1", centre + offset, middle, tech.VIA)
            riser = sense * self.riser_x
            left, right = sorted((centre - sense * (LOAD_VIA_STEP + tech.VIA_PAD // 2), riser + sense * STACK_PAD // 2))
            out.box("Metal2", left, middle - LOAD_M2 // 2, right, middle + LOAD_M2 // 2)
            out.square("Via2", riser, middle, tech.VIA)

            # the port, straight down from the bottom contact to the cell's edge
            out.square("Via2", centre, middle, tech.VIA)
            out.box("Metal3", centre - PORT_WIDTH // 2, 0, centre + PORT_WIDTH // 2, middle + tech.VIA_PAD // 2)

            # outer dummy, both contacts down to the p+ ring
            dummy = sense * (self.load_x + self.load_width + LOAD_GAP)
            out.cell.insert(db.CellInstArray(variant.cell_index(),
                                             db.Trans(db.Vector(dummy - self.load_width // 2, self.load_y))))
            self.load_bodies[f"dummy_{net}"] = db.Box(dummy - self.load_width // 2, self.load_y,
                                                       dummy + self.load_width // 2,
                                                       self.load_y + _nm(self.context["load"]["l"]))
            tie = dummy + sense * (self.load_width // 2 + DUMMY_TIE_SPACE + DUMMY_TIE // 2)
            out.box("Metal1", tie - DUMMY_TIE // 2, ring, tie + DUMMY_TIE // 2, self.load_y + top.top)
            for terminal in (bottom, top):
                edge = dummy - sense * (self.load_width // 2 - terminal.left)
                left, right = sorted((edge, tie))
                out.box("Metal1", left, self.load_y + terminal.bottom, right, self.load_y + terminal.top)

    def _capacitors(self, out, layout):
        if_variant = pcells.pcell(layout, "cmim", {"w": f"{self.context['if_cap']}u", "l": f"{self.context['if_cap']}u"})
        cm_variant = pcells.pcell(layout, "cmim", {"w": f"{self.context['cm_cap']}u", "l": f"{self.context['cm_cap']}u"})
        mim_y = self.plate_y + 600
        self.mims = {}

        # Cif on the axis, top plate on ifp
        x = -(self.if_cap // 2)
        out.cell.insert(db.CellInstArray(if_variant.cell_index(), db.Trans(db.Vector(x, mim_y))))
        self.mims["Cif"] = db.Box(x, mim_y, x + self.if_cap, mim_y + self.if_cap)
        self.devices.append(("Cif", {"top": "ifp", "bottom": "ifn"}))
        tab = self.if_cap // 2 - IF_TAB_INSET
        self._top_tab(out, -tab, mim_y)
        self._plate_tab(out, tab, self.bus_y - PAD_M5 // 2)
        out.square("Via4", tab, self.bus_y, tech.VIA)
        self.bus_ends = {"ifp": -tab, "ifn": tab}

        # Cif_p and Cif_n mirrored, bottom plates on vss
        inner = self.if_cap // 2 + 600 + self.plate_gap + 600
        for sense, net in ((-1, "ifp"), (1, "ifn")):
            left = inner if sense > 0 else -inner - self.cm_cap
            out.cell.insert(db.CellInstArray(cm_variant.cell_index(), db.Trans(db.Vector(left, mim_y))))
            name = f"Cif_{net[-1]}"
            self.mims[name] = db.Box(left, mim_y, left + self.cm_cap, mim_y + self.cm_cap)
            self.devices.append((name, {"top": net, "bottom": "vss"}))
            centre = left + self.cm_cap // 2
            self._top_tab(out, centre, mim_y)
            self.bus_ends[net] = sense * max(abs(centre), self.riser_x)
            ground = sense * (inner + self.cm_cap + 600 - M5_TAB // 2 - 100)
            ring_y = self.p_ring.top + RING_WIDTH // 2
            self._plate_tab(out, ground, ring_y - STACK_PAD // 2)
            self._stack(out, ground, ring_y, 1, 5)

        # Metal4 buses under the row, out to the risers
        half = BUS_WIDTH // 2
        for net, sense in (("ifp", -1), ("ifn", 1)):
            ends = sorted((sense * tab, self.bus_ends[net]))
            out.box("Metal4", ends[0] - PAD_M5 // 2, self.bus_y - half, ends[1] + PAD_M5 // 2, self.bus_y + half)

    def _top_tab(self, out, x, mim_y):
        """TopMetal1 from a top plate down to a Metal5 pad on the bus, with Via4 under it."""
        half = TAB_WIDTH // 2
        out.box("TopMetal1", x - half, self.bus_y - TOP_VIA // 2 - 420, x + half, mim_y + 220 + TAB_INTO_PLATE)
        out.square("TopVia1", x, self.bus_y, TOP_VIA)
        out.square("Metal5", x, self.bus_y, PAD_M5)
        out.square("Via4", x, self.bus_y, tech.VIA)

    def _plate_tab(self, out, x, bottom):
        """Metal5 from a bottom plate down to the given height."""
        out.box("Metal5", x - M5_TAB // 2, bottom, x + M5_TAB // 2, self.plate_y + 600)

    def _stack(self, out, x, y, low, high):
        """Vias from Metal{low} to Metal{high} at one point, with pads between."""
        for level in range(low, high):
            out.square(f"Via{level}", x, y, tech.VIA)
            if level > low:
                out.square(f"Metal{level}", x, y, STACK_PAD)
        out.square(f"Metal{low}", x, y, STACK_PAD)
        out.square(f"Metal{high}", x, y, STACK_PAD)

    def _risers(self, out):
        half = RISER_WIDTH // 2
        for net, sense in (("ifp", -1), ("ifn", 1)):
            x = sense * self.riser_x
            out.box("Metal3", x - half, 0, x + half, self.bus_y + half)
            out.square("Via3", x, self.bus_y, tech.VIA)
            for row in (0, 1):
                out.square("Via2", x, self.tracks[row][CHANNEL_NETS[row].index(net)], tech.VIA)
                out.square("Metal2", x, self.tracks[row][CHANNEL_NETS[row].index(net)], STACK_PAD)

    def _substrate_ring(self, out):
        self._ring(out, self.p_ring, "pSD")

    def _supplies(self, out):
        """pbias across the gate channel and vdd stubs off the n+ ring, both out to the cell's sides."""
        edge = self.p_ring.right + RING_WIDTH
        half = PBIAS_WIDTH // 2
        out.box("Metal2", -edge, self.gate_y - half, edge, self.gate_y + half)
        half = VDD_STUB_WIDTH // 2
        middle = RING_WIDTH // 2
        for row in (0, 1):
            y = self.row_y[row] + self.unit.height // 2
            for sense in (-1, 1):
                ring_x = sense * (self.n_ring.right + middle)
                inner = ring_x - sense * (tech.VIA_PAD // 2)
                out.box("Metal2", min(inner, sense * edge), y - half, max(inner, sense * edge), y + half)
                out.square("Via1", ring_x, y, tech.VIA)

    def _labels(self, out):
        half = PORT_WIDTH // 2
        for net, sense in (("ifp", -1), ("ifn", 1)):
            x = sense * self.load_x
            out.label("Metal3", net, x - half, 0, x + half, 600)
        edge = self.p_ring.right + RING_WIDTH
        half = PBIAS_WIDTH // 2
        for sense in (-1, 1):
            out.label("Metal2", "pbias", sense * edge - 500 * (sense > 0), self.gate_y - half,
                      sense * edge + 500 * (sense < 0), self.gate_y + half)
            y = self.row_y[0] + self.unit.height // 2
            out.label("Metal2", "vdd", sense * edge - 500 * (sense > 0), y - VDD_STUB_WIDTH // 2,
                      sense * edge + 500 * (sense < 0), y + VDD_STUB_WIDTH // 2)
        y = self.p_ring.bottom - RING_WIDTH // 2
        out.label("Metal1", "vss", -500, y - RING_WIDTH // 2, 500, y + RING_WIDTH // 2)


def _nm(text):
    return int(round(float(text) * 1000))


def build(sizes, name="dubsy_loads"):
    return LoadsLayout(netlist.loads_context(sizes), name=name)
