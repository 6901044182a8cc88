"""Bias cell: the PMOS mirror array, the beta multiplier, the trim ladder and the replicas, in rows with channels."""

import math
import re

import klayout.db as db

from .. import netlist
from . import pcells, tech
from .writer import Writer

PORTS = ("vdd", "vss", "trim0", "trim1", "trim2", "trim3", "nbias", "pbias", "rfcm", "locm")
BRANCHES = ("wide", "narrow", "rfcm", "locm", "nbias")
DUMMY = "dummy"

MIRROR_ROWS = 5            # row pairs of the mirror array, main devices under their cascodes
DEVICE_GAP = 600           # Activ to Activ in a row
RESISTOR_GAP = 600         # PCell box to PCell box in a row
GATE_BAR = (300, 600)      # poly bar above the Activ top
GATE_BAR_MIN = 400
CONT_STEP = 400
RISER_WIDTH = 300
RESISTOR_STUB = 400
TRACK_PITCH = 600
TRACK_WIDTH = 300
TRACK_TO_ROW = 700         # nearest track centre to the row
TRACK_TO_STRIP = 750       # outer track centre to a tap strip or ring
RING_WIDTH = 400
IMPLANT_OVERHANG = 100
N_RING_CLEARANCE = 1000
NWELL_OVERHANG = 500
P_RING_MARGIN = 1500
SPINE_FIRST = 1500         # p+ ring to the first spine
SPINE_PITCH = 800
SPINE_WIDTH = 400
PORT_HEIGHT = 600
TAP_STEP = 500


def _um(text):
    return float(text.rstrip("u"))


class Device:
    def __init__(self, name, kind, nets, params):
        self.name = name
        self.kind = kind
        self.nets = nets
        self.params = params
        self.x = 0
        self.row = None


def _devices(context):
    devices = {}
    for group in context["groups"]:
        for entry in group["devices"]:
            values = dict(part.split("=") for part in entry["params"].split())
            nodes = entry["nodes"].split()
            if entry["kind"] == "mos":
                params = {"model": entry["model"], "w": values["w"], "l": values["l"], "ng": values["ng"]}
                nets = {"d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3]}
                kind = "pmos" if "pmos" in entry["model"] else "nmos"
            else:
                params = {"w": values["w"], "l": values["l"], "b": values["b"]}
                nets = {"plus": nodes[0], "minus": nodes[1]}
                kind = "rppd"
            fingers = int(params.get("ng", 1))
            if kind != "rppd":
                finger = _um(params["w"]) / fingers
                if finger < 0.3 and round(finger * 1000) % 10:
                    raise ValueError(f"{entry['name']}: finger of {finger:g} um is under 0.3 um and no multiple of 10 nm")
            devices[entry["name"]] = Device(entry["name"], kind, nets, params)
    return devices


class Shape:
    """Geometry of one PCell variant, read from the kit."""

    def __init__(self, kind, params):
        layout = pcells.new_layout()
        cell = pcells.pcell(layout, kind, params)
        self.kind = kind
        if kind == "rppd":
            box = cell.bbox()
            terminals = sorted(pcells.boxes(layout, cell, "Metal1"), key=lambda item: item.bottom)
            if len(terminals) != 2:
                raise pcells.KitError(f"unexpected rppd PCell terminals for {params}")
            self.origin = db.Vector(-box.left, -box.bottom)
            self.width = box.width()
            self.height = box.height()
            self.terminals = [item.moved(self.origin) for item in terminals]
            return
        fingers = int(params["ng"])
        activ = db.Region(pcells.boxes(layout, cell, "Activ")).merged()
        poly = db.Region(pcells.boxes(layout, cell, "GatPoly")).merged()
        metal = db.Region(pcells.boxes(layout, cell, "Metal1")).merged()
        if activ.count() != 1 or poly.count() != fingers or metal.count() != fingers + 1:
            raise pcells.KitError(f"unexpected {kind} PCell shapes for {params}")
        box = activ.bbox()
        if box.left != 0 or box.bottom != 0:
            raise pcells.KitError(f"{kind} PCell Activ does not start at the origin for {params}")
        self.origin = db.Vector(0, 0)
        self.width = box.width()
        self.activ = box.height()
        self.height = box.height() + GATE_BAR[1]
        self.gates = sorted((polygon.bbox() for polygon in poly.each()), key=lambda item: item.left)
        self.strips = sorted((polygon.bbox() for polygon in metal.each()), key=lambda item: item.left)


class Row:
    def __init__(self, name, well, devices, gap=DEVICE_GAP):
        self.name = name
        self.well = well
        self.devices = devices
        self.gap = gap
        self.y = 0
        self.down = 0
        self.up = 0


class BiasLayout:
    def __init__(self, context, name="dubsy_bias"):
        self.name = name
        self.context = context
        self.devices = _devices(context)
        self.bits = len(context["trim_ports"].split())
        self.shapes = {}
        self.dummies = []
        self.pins = []           # (row, side, x, edge, width, net, strap bit)
        self._rows()
        self._place_rows()
        self._assign_pins()
        self._tracks()
        self._floorplan()

    # rows

    def _shape(self, device):
        key = (device.kind, tuple(sorted(device.params.items())))
        if key not in self.shapes:
            self.shapes[key] = Shape(device.kind, device.params)
        return self.shapes[key]

    def _dummy(self, like, net):
        dummy = Device(f"{DUMMY}{len(self.dummies) + 1}", like.kind,
                       {key: net for key in like.nets}, dict(like.params))
        self.dummies.append(dummy)
        return dummy

    def _rows(self):
        devices = self.devices
        taken = set()

        def pick(pattern):
            names = sorted((name for name in devices if re.fullmatch(pattern, name)),
                           key=lambda name: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)])
            taken.update(names)
            return [devices[name] for name in names]

        # matched beta multiplier first: wide, narrow, wide between dummies
        wide, narrow = pick(r"W\d+"), pick(r"N\d+")
        matched = [self._dummy(narrow[0], "vss")]
        halves = (wide[:len(wide) // 2], wide[len(wide) // 2:])
        matched += halves[0] + narrow + halves[1]
        matched.append(self._dummy(narrow[0], "vss"))
        self.matched = matched

        # mirror array, main devices under their cascodes
        counts = {branch: len(pick(rf"P{branch}\d+")) for branch in BRANCHES}
        self.slots = self._mirror_slots(counts)
        columns = len(self.slots[0])
        mirror_rows = []
        for pair, slots in enumerate(self.slots):
            mains, cascodes = [], []
            for branch, index in slots:
                mains.append(devices[f"P{branch}{index}"])
                cascodes.append(devices[f"C{branch}{index}"])
                taken.add(f"C{branch}{index}")
            mains = [self._dummy(mains[0], "vdd")] + mains + [self._dummy(mains[0], "vdd")]
            cascodes = [self._dummy(cascodes[0], "vdd")] + cascodes + [self._dummy(cascodes[0], "vdd")]
            mirror_rows.append(Row(f"main{pair}", True, mains))
            mirror_rows.append(Row(f"cascode{pair}", True, cascodes))
        self.columns = columns + 2

        # ladder: one row of equal units with a dummy at each end
        units = pick(r"U\d+_\d+")
        ladder = [self._dummy(units[0], "vss")] + units + [self._dummy(units[0], "vss")]
        self.ladder = ladder
        switches = pick(r"S\d+")
        cascode = pick(r"K\d+")

        # the rest where the routing is shortest
        fixed = pick(r"F\d+") + pick(r"LR\d+") + pick(r"LL\d+")
        replicas = pick(r"R\d+") + pick(r"L\d+") + pick(r"B\d+") + pick(r"T\d+") + pick(r"Y[23]")
        startup = pick(r"Y1")
        left = sorted(set(devices) - taken)
        if left:
            raise ValueError(f"no place in the bias layout for {', '.join(left)}")

        # the matched group opens the switch row, the long resistors close the replica row
        self.rows = [
            Row("ladder", False, ladder, RESISTOR_GAP),
            Row("switches", False, matched + switches + cascode),
            Row("replicas", False, replicas + fixed),
            *mirror_rows,
            Row("startup", True, startup),
        ]

    def _mirror_slots(self, counts):
        """Slots of the mirror array, point-symmetric pairs spread over it, one (branch, number) each."""
        total = sum(counts.values())
        rows = MIRROR_ROWS
        columns = math.ceil(total / rows)
        if rows * columns != total or total % 2:
            raise ValueError(f"{total} mirror units do not fill {rows} rows evenly")
        half = total // 2
        pairs = [(slot, total - 1 - slot) for slot in range(half)]
        centre = (rows - 1) / 2, (columns - 1) / 2

        def distance(slot):
            return abs(slot // columns - centre[0]) + abs(slot % columns - centre[1])

        # odd branches share the pairs nearest the centre, one slot each
        odd = [branch for branch in BRANCHES if counts[branch] % 2]
        if len(odd) % 2:
            raise ValueError("an odd number of mirror branches with odd unit counts")
        central = sorted(pairs, key=lambda pair: distance(pair[0]))[:len(odd) // 2]
        assigned = {}
        for pair, (first, second) in zip(central, zip(odd[0::2], odd[1::2])):
            assigned[pair[0]], assigned[pair[1]] = first, second
        rest = [pair for pair in pairs if pair not in central]
        wanted = {branch: (counts[branch] - (branch in odd)) // 2 for branch in BRANCHES}
        given = {branch: 0 for branch in BRANCHES}
        for step, pair in enumerate(rest, start=1):
            branch = max(BRANCHES, key=lambda name: wanted[name] * step / len(rest) - given[name])
            given[branch] += 1
            assigned[pair[0]] = assigned[pair[1]] = branch
        numbers = {branch: 0 for branch in BRANCHES}
        grid = []
        for row in range(rows):
            line = []
            for column in range(columns):
                branch = assigned[row * columns + column]
                numbers[branch] += 1
                line.append((branch, numbers[branch]))
            grid.append(line)
        return grid

    def _place_rows(self):
        for row in self.rows:
            x = 0
            if row.name.startswith(("main", "cascode")):
                pitch = self.mirror_pitch()
                for column, device in enumerate(row.devices):
                    shape = self._shape(device)
                    device.x = column * pitch + (pitch - DEVICE_GAP - shape.width) // 2
                    device.row = row
                continue
            for device in row.devices:
                device.x = x
                device.row = row
                x += self._shape(device).width + row.gap

    def mirror_pitch(self):
        widths = [self._shape(device).width for row in self.rows if row.name.startswith(("main", "cascode"))
                  for device in row.devices]
        return max(widths) + DEVICE_GAP

    # pins and tracks

    def _assign_pins(self):
        chain_up = {}
        for index, row in enumerate(self.rows):
            previous = None
            for device in row.devices:
                shape = self._shape(device)
                if device.kind == "rppd":
                    plus, minus = device.nets["plus"], device.nets["minus"]
                    if previous and minus in previous:
                        down, up = (minus, plus) if previous[minus] == "down" else (plus, minus)
                    elif previous and plus in previous:
                        down, up = (plus, minus) if previous[plus] == "down" else (minus, plus)
                    else:
                        down, up = minus, plus
                    previous = {down: "down", up: "up"}
                    centre = device.x + shape.width // 2
                    bottom, top = shape.terminals
                    self.pins.append((index, "down", centre, bottom.bottom, RESISTOR_STUB, down,
                                      self._strap_bit(device, down)))
                    self.pins.append((index, "up", centre, top.top, RESISTOR_STUB, up, self._strap_bit(device, up)))
                    device.sides = {"down": down, "up": up}
                    continue
                for number, strip in enumerate(shape.strips):
                    net = device.nets["s"] if number % 2 == 0 else device.nets["d"]
                    self.pins.append((index, "down", device.x + strip.center().x, 0, strip.width(), net, None))
                centre = device.x + (shape.gates[0].left + shape.gates[-1].right) // 2
                self.pins.append((index, "up", centre, shape.activ + GATE_BAR[0], RISER_WIDTH, device.nets["g"], None))

    def _strap_bit(self, device, net):
        """The bit whose segment ends at this terminal of a unit, if the terminal is that segment's top."""
        match = re.fullmatch(r"U(\d+)_(\d+)", device.name)
        if match and net == f"t{int(match.group(1)) + 1}" and int(match.group(2)) == 1 << int(match.group(1)):
            return int(match.group(1))
        return None

    def _supply(self, index):
        return "vdd" if self.rows[index].well else "vss"

    def _tracks(self):
        channels = {}
        self.ties = []
        for index, side, x, edge, width, net, strap in self.pins:
            if net == self._supply(index) and strap is None:
                self.ties.append((index, side, x, edge, width))
                continue
            channels.setdefault((index, side), {}).setdefault(net, []).append(x)
        seen = {}
        for (index, side), nets in channels.items():
            for net in nets:
                seen.setdefault(net, set()).add((index, side))
        self.spine_nets = list(PORTS)
        self.spine_nets += sorted(net for net in seen if len(seen[net]) > 1 and net not in PORTS)
        self.spans = {}
        self.track_of = {}
        for (index, side), nets in channels.items():
            intervals = []
            for net, xs in nets.items():
                right = math.inf if net in self.spine_nets else max(xs)
                intervals.append((min(xs), right, net))
            lanes = []
            for left, right, net in sorted(intervals, key=lambda item: (item[0], item[1])):
                for lane, end in enumerate(lanes):
                    if end + TRACK_PITCH < left:
                        lanes[lane] = right
                        break
                else:
                    lanes.append(right)
                    lane = len(lanes) - 1
                self.track_of[(index, side, net)] = lane
                self.spans[(index, side, net)] = (left, right)
            row = self.rows[index]
            setattr(row, side, len(lanes))

    # floorplan, bottom up

    def _floorplan(self):
        self.p_bottom = IMPLANT_OVERHANG
        y = self.p_bottom + RING_WIDTH
        self.strips = []          # (bottom, implant)
        self.n_inner_bottom = self.n_inner_top = None
        self.track_y = {}
        for index, row in enumerate(self.rows):
            if row.well and self.n_inner_bottom is None:
                if index:
                    self.strips.append((y, "pSD"))
                    y += RING_WIDTH
                self.nwell_bottom = y + P_RING_MARGIN
                self.n_inner_bottom = self.nwell_bottom + NWELL_OVERHANG + RING_WIDTH
                y = self.n_inner_bottom
            elif index and row.well == self.rows[index - 1].well:
                self.strips.append((y, "nSD" if row.well else "pSD"))
                y += RING_WIDTH
            row.floor = y
            height = max(self._shape(device).height for device in row.devices)
            down = max(row.down, 1)

            # every row of the mirror array on one pitch, so the point mirror holds in y as well
            kind = re.match(r"[a-z]+", row.name).group(0)
            if kind in ("main", "cascode"):
                down = max(other.down for other in self.rows if other.name.startswith(kind))
            row.y = y + TRACK_TO_STRIP + (down - 1) * TRACK_PITCH + TRACK_TO_ROW
            row.top = row.y + height
            for key, lane in self.track_of.items():
                if key[0] != index:
                    continue
                if key[1] == "down":
                    self.track_y[key] = row.y - TRACK_TO_ROW - lane * TRACK_PITCH
                else:
                    self.track_y[key] = row.top + TRACK_TO_ROW + lane * TRACK_PITCH
            up = max(row.up, 1)
            y = row.top + TRACK_TO_ROW + (up - 1) * TRACK_PITCH + TRACK_TO_STRIP
            row.ceiling = y
            if row.well and (index == len(self.rows) - 1 or not self.rows[index + 1].well):
                self.n_inner_top = y
                y += RING_WIDTH + NWELL_OVERHANG + P_RING_MARGIN
        self.p_inner_top = y

        right = max(device.x + self._shape(device).width for row in self.rows for device in row.devices)
        self.n_ring = db.Box(-N_RING_CLEARANCE, self.n_inner_bottom, right + N_RING_CLEARANCE, self.n_inner_top)
        self.nwell = self.n_ring.enlarged(RING_WIDTH + NWELL_OVERHANG, RING_WIDTH + NWELL_OVERHANG)
        self.p_ring = db.Box(self.nwell.left - P_RING_MARGIN, self.p_bottom + RING_WIDTH,
                             self.nwell.right + P_RING_MARGIN, self.p_inner_top)
        first = self.p_ring.right + RING_WIDTH + SPINE_FIRST
        self.spine_x = {net: first + k * SPINE_PITCH for k, net in enumerate(self.spine_nets)}

        # supply taps out to their spines, one at every ring side and strip
        middle = RING_WIDTH // 2
        self.supply_taps = [("vss", self.p_ring.bottom - middle), ("vss", self.p_ring.top + middle),
                            ("vdd", self.n_ring.bottom - middle), ("vdd", self.n_ring.top + middle)]
        self.supply_taps += [("vdd" if implant == "nSD" else "vss", bottom + middle) for bottom, implant in self.strips]

    # figures

    def centroids(self):
        """Each branch's centroid in um from the array centre, with its unit count."""
        pitch = self.mirror_pitch()
        names = [row.name for row in self.rows]
        sums = {}
        heights = []
        for pair, slots in enumerate(self.slots):
            main = self.rows[names.index(f"main{pair}")]
            cascode = self.rows[names.index(f"cascode{pair}")]
            y = (main.y + cascode.top) / 2
            heights.append(y)
            for column, (branch, _) in enumerate(slots):
                entry = sums.setdefault(branch, [0.0, 0.0, 0])
                entry[0] += (column + 1) * pitch
                entry[1] += y
                entry[2] += 1
        centre_x = (self.columns - 1) / 2 * pitch
        centre_y = sum(heights) / len(heights)
        return {branch: ((sx / n - centre_x) / 1000, (sy / n - centre_y) / 1000, n)
                for branch, (sx, sy, n) in sums.items()}

    def unit_pitch(self):
        """Pitch of the mirror array in um, across and up."""
        rows = [row for row in self.rows if row.name.startswith("main")]
        return self.mirror_pitch() / 1000, (rows[1].y - rows[0].y) / 1000 if len(rows) > 1 else 0.0

    def ladder_units(self):
        """Bit of every unit in the ladder row, left to right; None for a dummy."""
        bits = []
        for device in self.ladder:
            match = re.fullmatch(r"U(\d+)_\d+", device.name)
            bits.append(int(match.group(1)) if match else None)
        return bits

    # drawing

    def write(self, layout=None):
        layout = layout or pcells.new_layout()
        cell = layout.create_cell(self.name)
        out = Writer(layout, cell)
        variants = {}
        for row in self.rows:
            for device in row.devices:
                shape = self._shape(device)
                key = (device.kind, tuple(sorted(device.params.items())))
                if key not in variants:
                    variants[key] = pcells.pcell(layout, device.kind, device.params)
                origin = db.Vector(device.x, row.y) + shape.origin
                cell.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(origin)))
                if device.kind != "rppd":
                    self._gate(out, device, shape)
        self._stubs(out)
        self._ties(out)

        # ladder straps, one a bit
        for bit in range(self.bits):
            self._strap(out, bit)
        self._draw_tracks(out)
        self._spines(out)
        self._wells(out)
        self._labels(out)
        for branch, (x, y, count) in self.centroids().items():
            print(f"layout: {self.name} {branch} centroid {x:+.3f} {y:+.3f} um from the array centre, {count} units")
        cell.flatten(-1, True)
        return layout, cell

    def _gate(self, out, device, shape):
        top = device.row.y + shape.activ
        left = device.x + shape.gates[0].left
        right = device.x + shape.gates[-1].right
        if right - left < GATE_BAR_MIN:
            middle = (left + right) // 2
            left, right = middle - GATE_BAR_MIN // 2, middle + GATE_BAR_MIN // 2
        near, far = top + GATE_BAR[0], top + GATE_BAR[1]
        out.box("GatPoly", left, near, right, far)
        for gate in shape.gates:
            out.box("GatPoly", device.x + gate.left, top, device.x + gate.right, far)
        span = right - left - 2 * (tech.CONT // 2 + 70)
        steps = max(span // CONT_STEP, 0)
        start = (left + right) // 2 - steps * CONT_STEP // 2
        for k in range(steps + 1):
            out.square("Cont", start + k * CONT_STEP, (near + far) // 2, tech.CONT)
        out.box("Metal1", left, near, right, far)

    def _stubs(self, out):
        for index, side, x, edge, width, net, strap in self.pins:
            if strap is not None or net == self._supply(index):
                continue
            self._stub(out, index, side, x, edge, width, net)

    def _stub(self, out, index, side, x, edge, width, net):
        y = self.track_y[(index, side, net)]
        start = self.rows[index].y + edge
        bottom, top = sorted((start, y))
        pad = tech.VIA_PAD // 2
        overlap = 100
        if side == "down":
            bottom, top = bottom - pad, top + overlap
        else:
            bottom, top = bottom - overlap, top + pad
        out.box("Metal1", x - width // 2, bottom, x + width // 2, top)
        out.square("Via1", x, y, tech.VIA)
        out.square("Metal1", x, y, tech.VIA_PAD)
        out.square("Metal2", x, y, tech.VIA_PAD)

    def _strap(self, out, bit):
        """Strap of one bit: its last unit's terminal on the switch node above the segment (t1 to t4)."""
        for index, side, x, edge, width, net, strap in self.pins:
            if strap == bit:
                self._stub(out, index, side, x, edge, width, net)

    def _draw_tracks(self, out):
        half = TRACK_WIDTH // 2
        pad = tech.VIA_PAD // 2
        for key, (left, right) in self.spans.items():
            index, side, net = key
            y = self.track_y[key]
            if net in self.spine_x:
                right = self.spine_x[net] + SPINE_WIDTH // 2
                out.square("Via2", self.spine_x[net], y, tech.VIA)
            out.box("Metal2", left - pad, y - half, right + pad, y + half)

    def _ties(self, out):
        """Supply pins straight onto the strip or ring beside their row, over the tracks."""
        overlap = 100
        for index, side, x, edge, width in self.ties:
            row = self.rows[index]
            start = row.y + edge
            if side == "down":
                out.box("Metal1", x - width // 2, row.floor, x + width // 2, start + overlap)
            else:
                out.box("Metal1", x - width // 2, start - overlap, x + width // 2, row.ceiling)

    def _supply_taps(self, out):
        half = RING_WIDTH // 2
        pad = tech.VIA_PAD // 2
        for net, y in self.supply_taps:
            ring = self.n_ring if net == "vdd" else self.p_ring
            x = ring.right + half
            out.square("Via1", x, y, tech.VIA)
            out.box("Metal2", x - pad, y - half, self.spine_x[net] + pad, y + half)
            out.square("Via2", self.spine_x[net], y, tech.VIA)

    def _spines(self, out):
        half = SPINE_WIDTH // 2
        self._supply_taps(out)
        for net, x in self.spine_x.items():
            heights = [y for (index, side, name), y in self.track_y.items() if name == net]
            heights += [y for name, y in self.supply_taps if name == net]
            top = max(heights) + half
            out.box("Metal3", x - half, 0, x + half, top)

    def _wells(self, out):
        out.shapes("NWell").insert(self.nwell)

        # one pSD box a PMOS row, because the PCells' own pSD leaves notches under 0.31 um between units
        for row in self.rows:
            if not row.well:
                continue
            left = min(device.x for device in row.devices)
            right = max(device.x + self._shape(device).width for device in row.devices)
            activ = max(self._shape(device).activ for device in row.devices)
            out.box("pSD", left - 180, row.y - 300, right + 180, row.y + activ + 300)
        self._ring(out, self.n_ring, "nSD")
        self._ring(out, self.p_ring, "pSD")
        for bottom, implant in self.strips:
            ring = self.n_ring if implant == "nSD" else self.p_ring
            box = db.Box(ring.left, bottom, ring.right, bottom + RING_WIDTH)
            for name in ("Activ", "Metal1"):
                out.shapes(name).insert(box)
            out.shapes(implant).insert(box.enlarged(IMPLANT_OVERHANG, IMPLANT_OVERHANG))
            middle = bottom + RING_WIDTH // 2
            for x in range(ring.left + TAP_STEP // 2, ring.right - TAP_STEP // 2 + 1, TAP_STEP):
                out.square("Cont", x, middle, tech.CONT)

    def _ring(self, out, inner, implant):
        out.tap_ring(inner, RING_WIDTH, implant, IMPLANT_OVERHANG, TAP_STEP)

    def _labels(self, out):
        half = SPINE_WIDTH // 2
        for net in PORTS:
            if net in self.spine_x:
                x = self.spine_x[net]
                out.label("Metal3", net, x - half, 0, x + half, PORT_HEIGHT)


def build(sizes, name="dubsy_bias"):
    return BiasLayout(netlist.bias_context(sizes), name=name)
