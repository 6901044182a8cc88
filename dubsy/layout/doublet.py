"""Doublet cell: the multi-tanh input quad over its tails and the quad sinks, the fold loads, sense resistors and coupling capacitors."""

import math

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import PlacementGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from . import pcells, tech
from .quad import _grid, _mn, _round_up, _routing_grid
from .writer import Writer

# drain, gate and source of every MOS device of the cell
DOUBLET = {
    "Ma1": ("drain_p", "rfp", "tail_a"),
    "Ma2": ("drain_n", "rfn", "tail_a"),
    "Mb1": ("drain_p", "rfp", "tail_b"),
    "Mb2": ("drain_n", "rfn", "tail_b"),
}
TAILS = {"Mtail_a": ("tail_a", "nbias", "vss"), "Mtail_b": ("tail_b", "nbias", "vss")}
SINKS = {"Msink_p": ("sp", "nbias", "vss"), "Msink_n": ("sn", "nbias", "vss")}
FOLD = {"Mfold_p": ("drain_p", "fold_gate", "vdd"), "Mfold_n": ("drain_n", "fold_gate", "vdd")}

# Side columns, outermost first. The right side mirrors the left with the n nets;
# nbias and fold_gate have a column on both sides.
LEFT_COLUMNS = ("sp", "nbias", "rfp", "drain_p", "tail_a", "fold_gate")
RIGHT_COLUMNS = ("sn", "nbias", "rfn", "drain_n", "tail_b", "fold_gate")
# columns that go on up to a coupling capacitor, innermost first
CAP_COLUMNS = {-1: ("drain_p", "sp"), 1: ("drain_n", "sn")}

ARRAY_WIDTH = 100000     # rows are split to stay within this
ACTIV_GAP = 290
GATE_PAD_NEAR = 180
GATE_PAD_FAR = 440
TAP_WIDTH = 400          # ring and tap strips
TAP_TO_TRACK = 700
GATE_FIRST_TRACK = 1000  # below the Activ edge
SD_FIRST_TRACK = 900     # above the Activ edge
TRACK_PITCH = 1000
TRACK_WIDTH = 300
RING_CLEARANCE = 900     # ring Activ to the nearest device Activ
IMPLANT_OVERHANG = 100
NWELL_OVERHANG = 500
COLUMN_WIDTH = 700
COLUMN_PITCH = 1300
COLUMN_MARGIN = 3000     # innermost column to the widest block
BLOCK_GAP = 3000
RESISTOR_PITCH = 2000
CAP_GAP = 3000
TOP_MARGIN = 1500
BOTTOM_MARGIN = 2000
TM1_WIDTH = 2000
TOP_VIA = 420
M5_PAD = 1000
EDGE_BAR = 1000          # vdd and vss bars out to the cell edge
JOG_WIDTH = 500


class Unit:
    """One SG13_dev MOS unit of one or two fingers, measured from the PCell. Two fingers
    share their drain between two source strips."""

    def __init__(self, kind, width_um, length_um, fingers=1):
        model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
        self.kind = kind
        self.fingers = fingers
        self.params = {"model": model, "w": f"{width_um * fingers:g}u", "l": f"{length_um:g}u", "ng": str(fingers)}
        layout = pcells.new_layout()
        cell = pcells.pcell(layout, kind, self.params)
        activ = db.Region(pcells.boxes(layout, cell, "Activ")).merged()
        poly = sorted(set(pcells.boxes(layout, cell, "GatPoly")), key=lambda box: box.left)
        metal = sorted(set(pcells.boxes(layout, cell, "Metal1")), key=lambda box: box.left)
        if activ.count() != 1 or len(poly) != fingers or len(metal) != fingers + 1:
            raise pcells.KitError(f"unexpected {kind} PCell shapes for {self.params}")
        self.activ = activ.bbox()
        self.gates = poly
        self.gate_xs = [gate.center().x for gate in poly]
        self.strips = [("S" if index % 2 == 0 else "D", box) for index, box in enumerate(metal)]
        self.source, self.drain = metal[:2]
        self.height = self.activ.height()
        self.pitch = _round_up(self.activ.width() + ACTIV_GAP, 20)
        self.template = NativeInstanceTemplate(
            libname="SG13_dev", cellname=kind,
            bbox=np.array([[self.activ.left, self.activ.bottom], [self.activ.right, self.activ.top]]),
            pins={name: Pin(xy=np.array([[box.left, box.bottom], [box.right, box.top]]),
                            layer=["Metal1", "pin"], netname=name)
                  for name, box in (("S", self.source), ("D", self.drain))},
        )


def finger_width(width_um, fingers):
    """Unit finger width, held to the 10 nm grid the PCell contacts need."""
    finger = width_um / fingers
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"finger width {finger:g} um is not on the 10 nm grid")
    return round(finger, 2)


def _row_count(total, per_row, even_rows=False):
    """Fewest equal rows within per_row, raised to an even count (at most double) where one
    divides, so the tracks of a pair swap order as often one way as the other."""
    for rows in range(1, total + 1):
        if total % rows or total // rows > per_row:
            continue
        if rows % 2:
            for even in range(rows + 1, 2 * rows + 1, 2):
                if total % even == 0:
                    return even
        if even_rows and rows % 2 and (total // rows) % 2:
            continue
        return rows
    raise ValueError(f"{total} units do not split into equal rows of at most {per_row}")


def centroid_rows(counts, per_row):
    """Rows for a common-centroid array. Index i and its point mirror N-1-i hold one device,
    so every device with an even count sits exactly on the centre."""
    total = sum(counts.values())
    if total % 2:
        raise ValueError(f"a common-centroid array needs an even number of units, got {total}")
    rows = _row_count(total, per_row)
    columns = total // rows
    half = total // 2
    slots = [None] * total

    # odd counts pair up across the centre, in the slots nearest to it
    names = list(counts)
    odd = [name for name in names if counts[name] % 2]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    nearest = sorted(range(half), key=lambda i: (abs(i // columns - centre[0]), abs(i % columns - centre[1]), i))
    for k, (first, second) in enumerate(zip(odd[0::2], odd[1::2])):
        index = nearest[k]
        slots[index], slots[total - 1 - index] = first, second

    # remaining pairs spread evenly over the first half
    pairs = {name: counts[name] // 2 for name in names}
    order = sorted(((k + 0.5) / pairs[name], names.index(name), name)
                   for name in names for k in range(pairs[name]))
    free = [i for i in range(half) if slots[i] is None]
    for index, (_, _, name) in zip(free, order):
        slots[index] = slots[total - 1 - index] = name
    return [slots[row * columns:(row + 1) * columns] for row in range(rows)]


def interdigitated_rows(first, second, count, per_row):
    """Two devices alternating along each row, the start swapped from row to row."""
    rows = _row_count(2 * count, per_row, even_rows=True)
    columns = 2 * count // rows
    pattern = [[(first, second)[(row + column) % 2] for column in range(columns)] for row in range(rows)]
    if sum(row.count(first) for row in pattern) != count:
        raise ValueError(f"{first} and {second} do not interdigitate in {rows} rows")
    return pattern


class Array:
    """Rows of one unit, a dummy at each end of every row, with a gate channel below and a source
    and drain channel above every row. Tap strips sit between the rows."""

    def __init__(self, name, unit, rows, devices, tie, gate_nets, sd_nets, alternate=()):
        self.name = name
        self.unit = unit
        self.devices = devices
        self.tie = tie
        self.rows = [[None] + list(row) + [None] for row in rows]
        self.gate_nets = gate_nets
        self.sd_nets = sd_nets
        self.alternate = alternate      # pairs of nets whose tracks swap from row to row
        columns = max(len(row) for row in self.rows)
        self.width = columns * unit.pitch - ACTIV_GAP

    def track_order(self, nets, row):
        nets = list(nets)
        if row % 2:
            for a, b in self.alternate:
                if a in nets and b in nets:
                    i, j = nets.index(a), nets.index(b)
                    nets[i], nets[j] = nets[j], nets[i]
        return nets

    def place(self, design, x0, tap_y):
        """Place the rows from the tap strip at tap_y upward; return the tap strips used."""
        unit = self.unit
        self.x0 = x0
        self.taps = [tap_y]
        self.row_y = []
        self.gate_tracks = []
        self.sd_tracks = []
        y = tap_y
        for row in range(len(self.rows)):
            gate = [y + TAP_TO_TRACK + TRACK_PITCH * k for k in range(len(self.gate_nets))]
            base = gate[-1] + GATE_FIRST_TRACK if gate else y + TAP_TO_TRACK + GATE_FIRST_TRACK
            sd = [base + unit.height + SD_FIRST_TRACK + TRACK_PITCH * k for k in range(len(self.sd_nets))]
            top = sd[-1] if sd else base + unit.height + SD_FIRST_TRACK
            y = top + TAP_TO_TRACK
            self.gate_tracks.append(dict(zip(self.track_order(self.gate_nets, row), gate)))
            self.sd_tracks.append(dict(zip(self.track_order(self.sd_nets, row), sd)))
            self.row_y.append(base)
            self.taps.append(y)

        if len({len(pattern) for pattern in self.rows}) != 1:
            raise ValueError(f"{self.name}: rows of unequal length")
        start = x0 - self.width // 2
        placement = PlacementGrid(name=f"{self.name}_rows", vgrid=_grid("columns", [start], period=unit.pitch),
                                  hgrid=_grid("rows", self.row_y))
        first = placement.vgrid.phy2abs(start)
        self.units = []          # (row, column, device or None, instance)
        for row, pattern in enumerate(self.rows):
            for column, device in enumerate(pattern):
                inst = unit.template.generate(name=f"{self.name}_{device or 'dummy'}_{row}_{column}",
                                              params=dict(unit.params))
                placement.place(inst, [int(first) + column, row])
                design.append(inst)
                self.units.append((row, column, device, inst))
        return self.taps

    def x_of(self, inst, local):
        return int(np.asarray(inst.xy)[0]) + local

    def centroids(self):
        """Each device's centroid in nm from the array centre, with its unit count."""
        points = {}
        for row, column, device, inst in self.units:
            if device is None:
                continue
            x, y = (int(value) for value in np.asarray(inst.xy))
            points.setdefault(device, []).append((x + self.unit.activ.width() / 2, y + self.unit.height / 2))
        centre_x = self.x0
        centre_y = (self.row_y[0] + self.row_y[-1] + self.unit.height) / 2
        return {device: (sum(x for x, _ in items) / len(items) - centre_x,
                         sum(y for _, y in items) / len(items) - centre_y, len(items))
                for device, items in points.items()}

    @property
    def extent(self):
        """Left and right Activ edges of the widest row."""
        return self.x0 - self.width // 2, self.x0 + self.width // 2

    def route(self, design):
        unit = self.unit
        via1 = NativeInstanceTemplate(libname="dubsy_via", cellname="via1")
        xs, ys = set(), set(self.taps)
        for row, column, device, inst in self.units:
            xs |= {self.x_of(inst, box.center().x) for _, box in unit.strips}
            xs |= {self.x_of(inst, x) for x in unit.gate_xs}
        for row, base in enumerate(self.row_y):
            ys |= {base, base + unit.height, base - (GATE_PAD_NEAR + GATE_PAD_FAR) // 2}
            ys |= set(self.gate_tracks[row].values()) | set(self.sd_tracks[row].values())
        grid = _routing_grid(f"{self.name}_wires", _grid("x", xs), _grid("y", ys), "Metal1", "Metal2",
                             unit.source.width(), TRACK_WIDTH, via1)
        self.track_span = {}
        for row, column, device, inst in self.units:
            base = self.row_y[row]
            if device is None:
                continue
            drain, gate, source = self.devices[device]
            for role, pin in unit.strips:
                net = source if role == "S" else drain
                x = self.x_of(inst, pin.center().x)
                if net == self.tie:
                    design.append(grid.route(mn=[_mn(grid, x, base + unit.height), _mn(grid, x, self.taps[row + 1])]))
                    continue
                track = self.sd_tracks[row][net]
                design.append(grid.route(mn=[_mn(grid, x, base + unit.height), _mn(grid, x, track)], via_tag=[False, True]))
            pad = base - (GATE_PAD_NEAR + GATE_PAD_FAR) // 2
            track = self.gate_tracks[row][gate]
            for gate_x in unit.gate_xs:
                x = self.x_of(inst, gate_x)
                design.append(grid.route(mn=[_mn(grid, x, pad), _mn(grid, x, track)], via_tag=[False, True]))

        # every track spans the whole row, so the tracks of a pair are mirror images
        for row, pattern in enumerate(self.rows):
            insts = [inst for r, _, _, inst in self.units if r == row]
            left = min(self.x_of(inst, unit.strips[0][1].center().x) for inst in insts)
            right = max(self.x_of(inst, unit.strips[-1][1].center().x) for inst in insts)
            for track in list(self.gate_tracks[row].values()) + list(self.sd_tracks[row].values()):
                design.append(grid.route(mn=[_mn(grid, left, track), _mn(grid, right, track)]))
                self.track_span[track] = (left, right)

    def tracks(self):
        """(net, y, left, right) of every channel track."""
        out = []
        for row in range(len(self.rows)):
            for net, y in list(self.gate_tracks[row].items()) + list(self.sd_tracks[row].items()):
                out.append((net, y) + self.track_span[y])
        return out

    def draw(self, out):
        """Gate contacts and the dummy ties, which fit no grid."""
        unit = self.unit
        half_poly = max(150, unit.gates[0].width() // 2)
        for row, column, device, inst in self.units:
            base = self.row_y[row]
            for gate_x in unit.gate_xs:
                x = self.x_of(inst, gate_x)
                out.box("GatPoly", x - half_poly, base - GATE_PAD_FAR - 20, x + half_poly, base - GATE_PAD_NEAR + 20)
                out.square("Cont", x, base - (GATE_PAD_NEAR + GATE_PAD_FAR) // 2, tech.CONT)
                out.box("Metal1", x - 130, base - GATE_PAD_FAR, x + 130, base - GATE_PAD_NEAR)
                if device is None:
                    out.box("Metal1", x - 80, self.taps[row] - TAP_WIDTH // 2, x + 80, base - GATE_PAD_NEAR)
            if device is not None:
                continue
            for _, pin in unit.strips:
                out.box("Metal1", self.x_of(inst, pin.left), base + unit.height - 100,
                        self.x_of(inst, pin.right), self.taps[row + 1])


class Block:
    """Arrays stacked inside one closed tap ring, with a tap strip between every two rows."""

    def __init__(self, arrays, kind):
        self.arrays = arrays
        self.kind = kind            # 'p' ring on vss or 'n' ring in an n-well on vdd

    def place(self, design, bottom):
        y = bottom + TAP_WIDTH // 2
        self.taps = [y]
        for array in self.arrays:
            taps = array.place(design, 0, y)
            self.taps += taps[1:]
            y = taps[-1]
        left = min(array.extent[0] for array in self.arrays) - RING_CLEARANCE - TAP_WIDTH // 2
        right = max(array.extent[1] for array in self.arrays) + RING_CLEARANCE + TAP_WIDTH // 2
        self.sides = (left, right)
        for array in self.arrays:
            array.route(design)

    @property
    def outer(self):
        half = TAP_WIDTH // 2
        box = db.Box(self.sides[0] - half, self.taps[0] - half, self.sides[1] + half, self.taps[-1] + half)
        if self.kind == "n":
            return box.enlarged(NWELL_OVERHANG, NWELL_OVERHANG)
        return box.enlarged(IMPLANT_OVERHANG, IMPLANT_OVERHANG)

    def draw(self, out):
        half = TAP_WIDTH // 2
        left, right = self.sides
        strips = db.Region()
        for y in self.taps:
            strips.insert(db.Box(left - half, y - half, right + half, y + half))
        for x in self.sides:
            strips.insert(db.Box(x - half, self.taps[0] - half, x + half, self.taps[-1] + half))
        strips.merge()
        for name in ("Activ", "Metal1"):
            out.shapes(name).insert(strips)
        out.shapes("pSD" if self.kind == "p" else "nSD").insert(strips.sized(IMPLANT_OVERHANG))
        if self.kind == "n":
            out.shapes("NWell").insert(self.outer)

        step = 500
        points = set()
        for y in self.taps:
            for x in range(left + step, right - step + 1, step):
                points.add((x, y))
        for x in self.sides:
            for y in range(self.taps[0], self.taps[-1] + 1, step):
                points.add((x, y))
        for x, y in sorted(points):
            out.square("Cont", x, y, tech.CONT)
        for array in self.arrays:
            array.draw(out)


class DoubletLayout:
    def __init__(self, sizes, name="dubsy_doublet"):
        self.name = name
        doublet, tails, fold, sinks = sizes["doublet"], sizes["tails"], sizes["fold"], sizes["sinks"]
        self.sense = (fold["sense_width_um"], fold["sense_length_um"])
        self.cap_side = sizes["coupling"]["side_um"]

        units = {
            "doublet": Unit("nmos", finger_width(doublet["unit_width_um"], doublet["unit_fingers"]), doublet["length_um"]),
            "tails": Unit("nmos", finger_width(tails["width_um"], tails["fingers"]), tails["length_um"],
                            fingers=2 if tails["fingers"] % 2 == 0 else 1),
            "sinks": Unit("nmos", finger_width(sinks["width_um"], sinks["fingers"]), sinks["length_um"],
                            fingers=2 if sinks["fingers"] % 2 == 0 else 1),
            "fold": Unit("pmos", finger_width(fold["width_um"], fold["fingers"]), fold["length_um"],
                         fingers=2 if fold["fingers"] % 2 == 0 else 1),
        }
        large = finger_width(doublet["large_width_um"], doublet["large_fingers"])
        if not math.isclose(large, finger_width(doublet["unit_width_um"], doublet["unit_fingers"])):
            raise ValueError("the large and unit doublet devices must share one finger width")
        if self.cap_side < 10:
            raise ValueError(f"coupling capacitors under 10 um leave no room for both plate taps, got {self.cap_side:g} um")

        def per_row(unit):
            return ARRAY_WIDTH // unit.pitch - 2

        counts = {"Ma1": doublet["unit_fingers"], "Ma2": doublet["large_fingers"],
                  "Mb1": doublet["large_fingers"], "Mb2": doublet["unit_fingers"]}
        self.doublet = Array("doublet", units["doublet"], centroid_rows(counts, per_row(units["doublet"])), DOUBLET,
                             "vss", ("rfp", "rfn"), ("drain_p", "drain_n", "tail_a", "tail_b"),
                             alternate=(("rfp", "rfn"), ("drain_p", "drain_n"), ("tail_a", "tail_b")))
        self.tails = Array("tails", units["tails"],
                           interdigitated_rows("Mtail_a", "Mtail_b", tails["fingers"] // units["tails"].fingers,
                                              per_row(units["tails"])),
                           TAILS, "vss", ("nbias",), ("tail_a", "tail_b"), alternate=(("tail_a", "tail_b"),))
        self.sinks = Array("sinks", units["sinks"],
                           interdigitated_rows("Msink_p", "Msink_n", sinks["fingers"] // units["sinks"].fingers,
                                              per_row(units["sinks"])),
                           SINKS, "vss", ("nbias",), ("sp", "sn"), alternate=(("sp", "sn"),))
        self.fold = Array("fold", units["fold"],
                          interdigitated_rows("Mfold_p", "Mfold_n", fold["fingers"] // units["fold"].fingers,
                                              per_row(units["fold"])),
                          FOLD, "vdd", ("fold_gate",), ("drain_p", "drain_n"), alternate=(("drain_p", "drain_n"),))

        self.design = Design(name=name, libname="dubsy")
        self.nmos = Block([self.tails, self.doublet, self.sinks], "p")
        self.nmos.place(self.design, 0)
        self.resistor_y = self.nmos.outer.top + BLOCK_GAP + 1000
        self.pmos = Block([self.fold], "n")
        pmos_bottom = self.resistor_y + RESISTOR_PITCH + 1000 + BLOCK_GAP + NWELL_OVERHANG
        self.pmos.place(self.design, pmos_bottom)
        self.cap_bottom = self.pmos.outer.top + BLOCK_GAP + 600

    def centroids(self):
        return self.doublet.centroids()

    # drawing

    def write(self, layout=None):
        layout = layout or pcells.new_layout()
        cell = layout.create_cell(self.name)
        out = Writer(layout, cell)
        out.design(self.design)
        self.nmos.draw(out)
        self.pmos.draw(out)
        resistors = self._resistors(layout, cell)
        caps = self._caps(layout, cell)
        self._columns(out, resistors, caps)
        for device, (x, y, count) in sorted(self.centroids().items()):
            print(f"layout: {self.name} {device} centroid {x / 1000:+.3f} {y / 1000:+.3f} um "
                  f"from the array centre, {count} units")
        cell.flatten(-1, True)
        return layout, cell

    def _resistors(self, layout, cell):
        """Sense resistors side by side, laid flat. Returns the terminal points by net and side."""
        width, length = self.sense
        variant = pcells.pcell(layout, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"})
        terminals = sorted(set(pcells.boxes(layout, variant, "Metal1")), key=lambda box: box.bottom)
        if len(terminals) != 2:
            raise pcells.KitError("unexpected rppd PCell terminals")
        body = db.Box(0, 0, int(round(width * 1000)), int(round(length * 1000)))
        points = []
        # terminals from the bottom one up, which R90 puts at the right end
        for index, (low, high) in enumerate((("fold_gate", "drain_p"), ("drain_n", "fold_gate"))):
            y = self.resistor_y + index * RESISTOR_PITCH
            # R90 turns the body along x, its top terminal to the left end
            trans = db.Trans(db.Trans.R90, db.Vector(body.height() // 2, y - body.width() // 2))
            cell.insert(db.CellInstArray(variant.cell_index(), trans))
            for box, net in zip(terminals, (low, high)):
                centre = trans * box.center()
                points.append((net, centre.x, centre.y))
        return points

    def _caps(self, layout, cell):
        side = int(round(self.cap_side * 1000))
        variant = pcells.pcell(layout, "cmim", {"w": f"{self.cap_side:g}u", "l": f"{self.cap_side:g}u"})
        boxes = []
        for sign in (-1, 1):
            left = -CAP_GAP // 2 - side if sign < 0 else CAP_GAP // 2
            cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.Vector(left, self.cap_bottom))))
            boxes.append(db.Box(left, self.cap_bottom, left + side, self.cap_bottom + side))
        return boxes

    def _columns(self, out, resistors, caps):
        half = COLUMN_WIDTH // 2
        plate = 600
        widest = max(self.nmos.outer.right, self.pmos.outer.right, max(abs(x) for _, x, _ in resistors) + 1000)
        inner = widest + COLUMN_MARGIN + half
        columns = {}      # (side, net) -> x beside the blocks
        for side, names in ((-1, LEFT_COLUMNS), (1, RIGHT_COLUMNS)):
            for k, net in enumerate(reversed(names)):
                columns[(side, net)] = side * (inner + k * COLUMN_PITCH)
        reach = {key: [] for key in columns}

        # The fold node and switch source columns step out past the capacitors on Metal4 above
        # the fold block, so the tracks below stay short.
        stepped = {}
        upper = {}
        for side in (-1, 1):
            x = caps[1].right + plate + COLUMN_MARGIN + half
            for k, net in enumerate(CAP_COLUMNS[side]):
                x = max(x, abs(columns[(side, net)]))
                stepped[(side, net)] = side * x
                upper[(side, net)] = []
                jog = self.pmos.outer.top + (k + 1) * BLOCK_GAP // 3
                if x != abs(columns[(side, net)]):
                    low, high = sorted((columns[(side, net)], side * x))
                    out.box("Metal4", low - half, jog - JOG_WIDTH // 2, high + half, jog + JOG_WIDTH // 2)
                    for end in (low, high):
                        self._via3_pair(out, end, jog)
                reach[(side, net)].append(jog)
                upper[(side, net)].append(jog)
                x += COLUMN_PITCH

        # array tracks out to their columns
        for array in (self.tails, self.doublet, self.sinks, self.fold):
            for net, y, left, right in array.tracks():
                for side in (-1, 1):
                    if (side, net) not in columns:
                        continue
                    x = columns[(side, net)]
                    end = left if side < 0 else right
                    out.box("Metal2", min(x, end), y - TRACK_WIDTH // 2, max(x, end), y + TRACK_WIDTH // 2)
                    out._via2_pair(x, y)
                    reach[(side, net)].append(y)

        # resistor ends
        for net, x, y in resistors:
            side = -1 if x < 0 else 1
            column = columns[(side, net)]
            out._via1(x, y)
            out.box("Metal2", min(x, column), y - TRACK_WIDTH // 2, max(x, column), y + TRACK_WIDTH // 2)
            out._via2_pair(column, y)
            reach[(side, net)].append(y)

        # coupling capacitors: top plate to the fold node, bottom plate to the switch source
        for side, box in zip((-1, 1), caps):
            drain_net, source_net = CAP_COLUMNS[side]
            drain, source = stepped[(side, drain_net)], stepped[(side, source_net)]
            edge = box.left if side < 0 else box.right
            y = box.bottom + 4000
            outer, inner = drain + side * 1000, edge - side * 1560
            out.box("TopMetal1", min(outer, inner), y - TM1_WIDTH // 2, max(outer, inner), y + TM1_WIDTH // 2)
            out.square("TopVia1", drain, y, TOP_VIA)
            self._stack(out, drain, y, top=True)
            upper[(side, drain_net)].append(y)

            y = box.top - 4000
            outer = source + side * 500
            out.box("Metal5", min(outer, edge), y - M5_PAD // 2, max(outer, edge), y + M5_PAD // 2)
            self._stack(out, source, y, top=False)
            upper[(side, source_net)].append(y)
        self.top = caps[0].top + plate + TOP_MARGIN
        self.bottom = self.nmos.outer.bottom - BOTTOM_MARGIN

        # the columns, with the ports at their outer ends
        for (side, net), x in columns.items():
            ys = reach[(side, net)]
            if not ys:
                raise ValueError(f"column {net} reaches nothing")
            low, high = min(ys) - 500, max(ys) + 500
            if net in ("rfp", "rfn") or (net == "nbias" and side < 0):
                low = self.bottom
                out.label("Metal3", net, x - half, low, x + half, low + 1000)
            out.box("Metal3", x - half, low, x + half, high)
        for (side, net), x in stepped.items():
            low, high = min(upper[(side, net)]) - 500, max(upper[(side, net)]) + 500
            if net in ("sp", "sn"):
                high = self.top
                out.label("Metal3", net, x - half, high - 1000, x + half, high)
            out.box("Metal3", x - half, low, x + half, high)

        # vss and vdd out to the left edge
        edge = min(x for x in list(columns.values()) + list(stepped.values())) - half
        for block, net in ((self.nmos, "vss"), (self.pmos, "vdd")):
            y = block.taps[0]
            right = block.sides[0]
            out.box("Metal1", edge, y - EDGE_BAR // 2, right, y + EDGE_BAR // 2)
            out.label("Metal1", net, edge, y - EDGE_BAR // 2, edge + 1000, y + EDGE_BAR // 2)
        self.columns = columns
        self.stepped = stepped

    def _via3_pair(self, out, x, y):
        offset = (tech.VIA + tech.VIA_SPACE) // 2
        for dx in (-offset, offset):
            out.square("Via3", x + dx, y, tech.VIA)
        half = offset + tech.VIA_PAD // 2
        out.box("Metal3", x - half, y - tech.VIA_PAD // 2, x + half, y + tech.VIA_PAD // 2)

    def _stack(self, out, x, y, top):
        """Via3 and Via4 from a column end up to Metal5."""
        pad = tech.VIA_PAD
        out.square("Metal3", x, y, pad)
        out.square("Via3", x, y, tech.VIA)
        out.square("Metal4", x, y, tech.LANDING_PAD)
        out.square("Via4", x, y, tech.VIA)
        out.square("Metal5", x, y, M5_PAD if top else pad)


def build(sizes, name="dubsy_doublet"):
    return DoubletLayout(sizes, name=name)
