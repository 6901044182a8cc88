"""Model of the folded core at one corner: operating point, gain, IIP3, IF corner, current and stack."""

import math
from dataclasses import dataclass, replace

import numpy as np

from .. import linearity
from . import expressions
from .devices import NMOS, PMOS, Device, SizingError
from .network import Network, channel_current

ROOM_K = 300.15
IF_HZ = 10e6
REFERENCE_HZ = 1e6
SOURCE_LEG_OHM = 25.0

# LO phases over half a period; the steering is even in the phase
PHASES = 25
# differential input of the doublet's static sweep, as in the study's fit
SWEEP_SPAN_V = 0.1
SWEEP_POINTS = 41
# signal current of the starved-quad fit, as a fraction of the sink current
QUAD_SPAN = 0.6
QUAD_POINTS = 13
# differential IF displacement for the swing term
SWING_STEP_V = 0.05
BISECTION_STEPS = 48
LO_MODES = ("running", "frozen")
# LO period grid of the switch-source trajectory, a multiple of four so that the peak and the crossing
# fall on it
TRAJECTORY_STEPS = 240
NEWTON_STEPS = 40
# even sidebands of the switch-source node on either side of the RF
SIDEBANDS = 8
# tone power of the two-tone bench, whose IF swing the bleed sources must take in saturation
TWOTONE_PIN_DBM = -30.0


# Results that depend only on the doublet, tails and fold, kept across the load and capacitor steps of
# the search, which rebuild the core for every trial. Only results that were reached are kept, so an
# error is raised again on every call.
_SHARED = {}
SHARED_LIMIT = 20000


def _share(key, value):
    if len(_SHARED) >= SHARED_LIMIT:
        _SHARED.clear()
    _SHARED[key] = value
    return value


@dataclass(frozen=True)
class Design:
    """Sizes of the folded core; widths and lengths in um, currents in A, voltages in V."""

    ratio: int
    doublet_length_um: float
    unit_width_um: float
    unit_fingers: int
    tail_width_um: float
    tail_fingers: int
    tail_length_um: float
    fold_width_um: float
    fold_fingers: int
    fold_length_um: float
    sense_width_um: float
    sense_length_um: float
    couple_side_um: float
    sink_width_um: float
    sink_fingers: int
    sink_length_um: float
    switch_width_um: float
    switch_fingers: int
    switch_length_um: float
    load_width_um: float
    load_length_um: float
    if_cap_side_um: float
    cm_cap_side_um: float
    lo_amplitude: float
    rfcm_level: float
    locm_level: float
    tail_current: float
    sink_current: float
    # current past each load into its IF node, carried by the sinks with the rest, and the devices
    # that carry it (main devices of the bias cell's PMOS units, drains on the IF node)
    bleed_current: float = 0.0
    bleed_width_um: float = 0.0
    bleed_length_um: float = 1.0

    @property
    def large_width_um(self):
        return self.unit_width_um * self.ratio

    @property
    def large_fingers(self):
        return self.unit_fingers * self.ratio


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float

    @classmethod
    def of(cls, row):
        return cls(str(row["name"]), str(row["process"]), str(row["res"]), str(row["cap"]),
                   float(row["vdd"]), float(row["temp"]))

    def as_dict(self):
        return {"name": self.name, "process": self.process, "res": self.res, "cap": self.cap,
                "vdd": self.vdd, "temp": self.temp}


class Core:
    """The core's devices at one corner, with the wiring allowance on the switch sources and IF nodes."""

    def __init__(self, design, corner, passives, wiring_source=30e-15, wiring_if=30e-15, tables="build/gmid",
                 lo_hz=2.1e9, plate=0.0):
        self.design = design
        self.corner = corner
        self.lo_hz = lo_hz
        # bottom plate of each coupling capacitor, on its switch source
        self.plate = plate
        self.wiring_source = wiring_source
        self.wiring_if = wiring_if
        d, c = design, corner

        def mos(kind, width, length):
            return Device(kind, width, length, c.process, c.temp, tables)

        self.unit = mos(NMOS, d.unit_width_um, d.doublet_length_um)
        self.large = mos(NMOS, d.large_width_um, d.doublet_length_um)
        self.tail = mos(NMOS, d.tail_width_um, d.tail_length_um)
        self.fold = mos(PMOS, d.fold_width_um, d.fold_length_um)
        self.sink = mos(NMOS, d.sink_width_um, d.sink_length_um)
        self.switch = mos(NMOS, d.switch_width_um, d.switch_length_um)
        self.bleed = mos(PMOS, d.bleed_width_um, d.bleed_length_um) if d.bleed_current > 0 else None
        self.load_ohm = passives.rppd_ohm(d.load_width_um, d.load_length_um, c.res, c.temp)
        self.sense_ohm = passives.rppd_ohm(d.sense_width_um, d.sense_length_um, c.res, c.temp)
        self.couple = passives.cmim_farad(d.couple_side_um, d.couple_side_um, c.cap)
        self.if_cap = passives.cmim_farad(d.if_cap_side_um, d.if_cap_side_um, c.cap)
        self.cm_cap = passives.cmim_farad(d.cm_cap_side_um, d.cm_cap_side_um, c.cap)
        self._cache = {}

    # operating point

    def operating_point(self, nbias_vgs, rfcm, locm, lo="running"):
        """DC operating point with the LO running, or frozen at its peak (lo="frozen").

        The sinks are short devices whose current rises with their VDS, and their drains follow the
        switch sources at twice the LO frequency. With the LO running the load therefore carries the
        sink current averaged over the LO period, which is 12 to 15 % above its value at the crossing.
        """
        c = self.corner
        if lo not in LO_MODES:
            raise SizingError(f"LO mode {lo!r} is neither running nor frozen")
        tail_node, tail_current, fold_node = self._doublet_point(nbias_vgs, rfcm)
        trial = {"key": (nbias_vgs, rfcm, locm, lo, "trial"), "corner_vdd": c.vdd, "nbias_vgs": nbias_vgs,
                 "rfcm": rfcm, "locm": locm, "tail_node": tail_node, "tail_current": tail_current,
                 "fold_node": fold_node, "unit_vgs": rfcm - tail_node, "if_node": c.vdd - 0.3}
        bleed = self.design.bleed_current
        trajectory = None
        capacitance = None

        def level_error(if_node):
            """IF level that the load's current gives, less the level assumed, and the sink current."""
            nonlocal trajectory, capacitance
            trial["if_node"] = if_node
            if lo == "running":
                if capacitance is None:
                    capacitance = self.source_capacitance(trial)
                trajectory = self.source_trajectory(trial, trajectory, capacitance=capacitance)
                sink_current = float(np.mean(self.sink.current(nbias_vgs, trajectory)))
            else:
                sources, _, _ = self.switch_sources(trial, [0.0])
                if float(sources[0]) < 0.05:
                    raise SizingError(f"{c.name}: the switch sources fall to {float(sources[0]):.3f} V, below the "
                                      f"tables' 50 mV")
                sink_current = float(self.sink.current(nbias_vgs, float(sources[0])))
            return c.vdd - self.load_ohm * (sink_current - bleed) - if_node, sink_current

        # secant steps on the IF level; the sinks move it only through their VDS, so a few steps do
        first = c.vdd - self.load_ohm * (self.design.sink_current - bleed)
        first_error, sink_current = level_error(first)
        second = first + first_error
        for _ in range(30):
            # a secant step that leaves the tables is halved back towards the last level that did not
            for _ in range(8):
                try:
                    second_error, sink_current = level_error(second)
                    break
                except SizingError:
                    second = 0.5 * (first + second)
            else:
                second_error, sink_current = level_error(second)
            if abs(second_error) < 1e-7:
                break
            if second_error == first_error:
                raise SizingError(f"{c.name}: the IF level does not settle with the LO {lo}")
            first, first_error, second = second, second_error, second - second_error * (second - first) / (
                second_error - first_error)
        else:
            raise SizingError(f"{c.name}: the IF level does not settle with the LO {lo}")
        crossing, _, _ = self.switch_sources(trial, [math.pi / 2])
        trial.update({"key": (nbias_vgs, rfcm, locm, lo), "lo": lo, "source_balanced": float(crossing[0]),
                      "sink_current": sink_current, "trajectory": trajectory})
        return trial

    def _steady(self, op):
        """Small-signal parameters of the doublet, tails and fold, which do not move with the LO."""
        steady_key = (op["key"], "steady")
        if steady_key not in self._cache:
            vds_doublet = op["fold_node"] - op["tail_node"]
            fold_vsg = self.fold.vgs_for(op["tail_current"], op["corner_vdd"] - op["fold_node"])
            self._cache[steady_key] = {
                "unit": self.unit.small_signal(op["unit_vgs"], vds_doublet, op["tail_node"]),
                "large": self.large.small_signal(op["unit_vgs"], vds_doublet, op["tail_node"]),
                "tail": self.tail.small_signal(op["nbias_vgs"], op["tail_node"]),
                "fold": self.fold.small_signal(fold_vsg, op["corner_vdd"] - op["fold_node"]),
            }
        return self._cache[steady_key]

    def bleed_elements(self, op):
        """Gate voltage, VSD and small-signal elements of one bleed source; its gate line is AC ground."""
        if self.bleed is None:
            return None
        key = (op["key"], "bleed")
        if key not in self._cache:
            vsd = max(op["corner_vdd"] - op["if_node"], 0.05)
            vsg = self.bleed.vgs_for(self.design.bleed_current, vsd)
            self._cache[key] = {"vsg": vsg, "vsd": vsd, **self.bleed.small_signal(vsg, vsd)}
        return self._cache[key]

    def bleed_capacitance(self, op):
        """Drain and gate-drain capacitance of one bleed source on its IF node."""
        elements = self.bleed_elements(op)
        return 0.0 if elements is None else elements["cdb"] + elements["cgd"]

    def bleed_conductance(self, op):
        elements = self.bleed_elements(op)
        return 0.0 if elements is None else elements["gds"]

    def source_capacitance(self, op):
        """Capacitance that holds a switch-source node against the LO's even harmonics (common mode).

        The coupling capacitor counts in series with the fold node, whose PMOS is a current source at
        these frequencies because its gate node is held by its own gate capacitance.
        """
        steady = self._steady(op)
        unit, large, fold = steady["unit"], steady["large"], steady["fold"]
        fold_node = fold["cdb"] + fold["cgd"] + unit["cdb"] + unit["cgd"] + large["cdb"] + large["cgd"]
        series = self.couple * fold_node / (self.couple + fold_node)
        crossing, _, _ = self.switch_sources(op, [math.pi / 2])
        source = float(crossing[0])
        switch = self.switch.small_signal(max(op["locm"] - source, 0.0), op["if_node"] - source, source)
        sink = self.sink.small_signal(op["nbias_vgs"], source)
        return (series + sink["cdb"] + sink["cgd"] + 2 * (switch["cgs"] + switch["csb"]) + self.wiring_source
                + self.plate)

    def source_trajectory(self, op, start=None, if_offset=0.0, capacitance=None):
        """Switch-source voltage at TRAJECTORY_STEPS phases over one LO period, periodic steady state.

        The node's capacitance holds it near its mean, so the switches do not settle at each LO phase
        as a quasi-static model has them: the on switch sees the whole LO swing at its gate and a lower
        source than a static solution gives, which is what takes it into triode at the LO peak at a
        low supply. Backward Euler on the periodic phase grid, solved by Newton.
        """
        d = self.design
        steps = TRAJECTORY_STEPS
        phases = np.arange(steps) * 2 * math.pi / steps
        gate_on = op["locm"] + d.lo_amplitude * np.cos(phases)
        gate_off = op["locm"] - d.lo_amplitude * np.cos(phases)
        drain_on = op["if_node"] + if_offset / 2
        drain_off = op["if_node"] - if_offset / 2
        drain = min(drain_on, drain_off)
        if capacitance is None:
            capacitance = self.source_capacitance(op)
        charge = 2 * math.pi * self.lo_hz * capacitance / (2 * math.pi / steps)
        step_v = 1e-4

        def net_current(source):
            """Current into the node: switch channels in, sink out."""
            if float(np.min(source)) < 0.05 or float(np.max(source)) > drain - 0.05:
                raise SizingError(f"{self.corner.name}: the switch sources leave the tables ({float(np.min(source)):.3f}"
                                  f" to {float(np.max(source)):.3f} V) with the LO running")
            pair = (self.switch.current(np.maximum(gate_on - source, 0.0), drain_on - source, source)
                    + self.switch.current(np.maximum(gate_off - source, 0.0), drain_off - source, source))
            return pair - self.sink.current(op["nbias_vgs"], source)

        if start is None:
            quasi, _, _ = self.switch_sources(op, [0.0, math.pi / 2])
            start = np.full(steps, float(np.mean(quasi)))
        source = np.array(start, float)
        for _ in range(NEWTON_STEPS):
            current = net_current(source)
            slope = (net_current(source + step_v) - current) / step_v
            residual = charge * (source - np.roll(source, 1)) - current
            if float(np.max(np.abs(residual))) < 1e-10:
                return source
            jacobian = np.diag(charge - slope)
            jacobian[np.arange(steps), np.arange(steps) - 1] -= charge
            change = np.linalg.solve(jacobian, -residual)
            # keep a step inside the tables
            source = source + np.clip(change, -0.05, 0.05)
            source = np.clip(source, 0.05, drain - 0.05)
        raise SizingError(f"{self.corner.name}: the switch-source trajectory does not settle")

    def source_at(self, op, phases):
        """Switch-source voltage at each LO phase: the trajectory with the LO running, the static solution
        with it frozen."""
        if op.get("trajectory") is None:
            sources, _, _ = self.switch_sources(op, phases)
            return sources
        grid = np.arange(TRAJECTORY_STEPS + 1) * 2 * math.pi / TRAJECTORY_STEPS
        values = np.append(op["trajectory"], op["trajectory"][0])
        return np.interp(np.mod(np.asarray(phases, float), 2 * math.pi), grid, values)

    def _doublet_point(self, nbias_vgs, rfcm):
        """Tail node, tail current and fold node, which the loads and the quad do not move."""
        d, c = self.design, self.corner
        key = ("doublet point", self.unit.key, self.tail.key, self.fold.key, d.ratio, c.name, c.vdd, nbias_vgs, rfcm)
        if key in _SHARED:
            return _SHARED[key]
        tail_node = 0.15
        fold_node = c.vdd - 0.45
        for _ in range(40):
            tail_current = self.tail.current(nbias_vgs, tail_node)
            fold_node = c.vdd - self.fold.vgs_for(tail_current, max(c.vdd - fold_node, 0.05))
            unit_current = tail_current / (1 + d.ratio)
            new_tail = rfcm - self.unit.vgs_for(unit_current, fold_node - tail_node, tail_node)
            if new_tail < 0.05:
                raise SizingError(f"{c.name}: the tails fall to {new_tail:.3f} V, below the tables' 50 mV")
            if abs(new_tail - tail_node) < 1e-7:
                tail_node = new_tail
                break
            tail_node = 0.5 * (tail_node + new_tail)
        tail_current = self.tail.current(nbias_vgs, tail_node)
        return _share(key, (tail_node, tail_current, fold_node))

    def switch_sources(self, op, phases, if_offset=0.0, pair_current=None):
        """Common source voltage of one switch pair at each LO phase, and the two drain currents.

        The pair carries pair_current, or when it is None what the sink carries at that source voltage.
        The drain of the lop switch sits at the IF level plus half of if_offset and the other at the IF
        level less half of it.
        """
        d = self.design
        phases = np.asarray(phases, float)
        gate_on = op["locm"] + d.lo_amplitude * np.cos(phases)
        gate_off = op["locm"] - d.lo_amplitude * np.cos(phases)
        drain_on = op["if_node"] + if_offset / 2
        drain_off = op["if_node"] - if_offset / 2
        fixed = None if pair_current is None else np.broadcast_to(np.asarray(pair_current, float), phases.shape)

        def wanted(source):
            return self.sink.current(op["nbias_vgs"], source) if fixed is None else fixed

        # the sink tables start at a VDS of 50 mV
        low = np.full(phases.shape, 0.0 if fixed is not None else 0.05)
        high = np.minimum(np.maximum(gate_on, gate_off), min(drain_on, drain_off) - 0.05)

        def currents(source):
            first = self.switch.current(np.maximum(gate_on - source, 0.0), drain_on - source, source)
            second = self.switch.current(np.maximum(gate_off - source, 0.0), drain_off - source, source)
            return first, second

        for _ in range(BISECTION_STEPS):
            middle = 0.5 * (low + high)
            first, second = currents(middle)
            above = first + second > wanted(middle)
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        source = 0.5 * (low + high)
        first, second = currents(source)
        total = wanted(source)
        if np.any(np.abs(first + second - total) > 1e-3 * total):
            raise SizingError(f"{self.corner.name}: the switch pair cannot carry {np.max(total) * 1e3:.3f} mA "
                              f"inside the tables")
        return source, first, second

    # small-signal network

    def _elements(self, op, phase):
        """Small-signal parameters of every device at one LO phase, kept for the next frequency."""
        key = (op["key"], round(float(phase), 12))
        if key not in self._cache:
            self.prepare_phases(op, [phase])
        return self._cache[key]

    def prepare_phases(self, op, phases):
        """Small-signal parameters at several LO phases at once, the switch sources solved together.

        The doublet, tails and fold do not move with the LO, so they are read once an operating point.
        """
        d = self.design
        steady = self._steady(op)
        keys = [(op["key"], round(float(phase), 12)) for phase in phases]
        wanted = [float(phase) for phase, key in zip(phases, keys) if key not in self._cache]
        if not wanted:
            return
        sources = self.source_at(op, wanted)
        for phase, source in zip(wanted, sources.tolist()):
            gate_on = op["locm"] + d.lo_amplitude * math.cos(phase)
            gate_off = op["locm"] - d.lo_amplitude * math.cos(phase)
            elements = dict(steady)
            elements["on"] = self.switch.small_signal(max(gate_on - source, 0.0), op["if_node"] - source, source)
            elements["off"] = self.switch.small_signal(max(gate_off - source, 0.0), op["if_node"] - source, source)
            elements["sink"] = self.sink.small_signal(op["nbias_vgs"], source)
            self._cache[(op["key"], round(phase, 12))] = elements

    def network(self, op, phase, frequency, source_ohm=SOURCE_LEG_OHM, hold_if=False, without_switches=False):
        net = Network(frequency)
        elements = self._elements(op, phase)
        unit, large, tail, fold = elements["unit"], elements["large"], elements["tail"], elements["fold"]
        on, off, sink = elements["on"], elements["off"], elements["sink"]

        # input
        if source_ohm:
            net.resistor("xp", "rfp", source_ohm)
            net.resistor("xn", "rfn", source_ohm)

        # doublet and tails
        net.mos("fp", "rfp", "ta", "0", unit)
        net.mos("fn", "rfn", "ta", "0", large)
        net.mos("fp", "rfp", "tb", "0", large)
        net.mos("fn", "rfn", "tb", "0", unit)
        net.mos("ta", "0", "0", "0", tail)
        net.mos("tb", "0", "0", "0", tail)

        # fold loads, sense resistors and coupling
        net.mos("fp", "pcm", "0", "0", fold)
        net.mos("fn", "pcm", "0", "0", fold)
        net.resistor("fp", "pcm", self.sense_ohm)
        net.resistor("fn", "pcm", self.sense_ohm)
        net.capacitor("fp", "sp", self.couple)
        net.capacitor("fn", "sn", self.couple)

        # sinks, switches and wiring
        net.mos("sp", "0", "0", "0", sink)
        net.mos("sn", "0", "0", "0", sink)
        if not without_switches:
            net.mos("ifp", "lop", "sp", "0", on)
            net.mos("ifn", "lon", "sp", "0", off)
            net.mos("ifn", "lop", "sn", "0", on)
            net.mos("ifp", "lon", "sn", "0", off)
        net.capacitor("sp", "0", self.wiring_source + self.plate)
        net.capacitor("sn", "0", self.wiring_source + self.plate)

        # loads and IF capacitors
        if hold_if:
            net.drive("ifp", 0)
            net.drive("ifn", 0)
        else:
            net.resistor("ifp", "0", 1 / (1 / self.load_ohm + self.bleed_conductance(op)))
            net.resistor("ifn", "0", 1 / (1 / self.load_ohm + self.bleed_conductance(op)))
            net.capacitor("ifp", "ifn", self.if_cap)
            net.capacitor("ifp", "0", self.cm_cap + self.wiring_if + self.bleed_capacitance(op))
            net.capacitor("ifn", "0", self.cm_cap + self.wiring_if + self.bleed_capacitance(op))
        net.drive("lop", 0)
        net.drive("lon", 0)
        return net, {"on": on, "off": off}

    def if_current(self, op, phase, frequency, drive="source"):
        """Differential channel current into the IF nodes per volt of differential drive."""
        net, switches = self.network(op, phase, frequency, source_ohm=SOURCE_LEG_OHM if drive == "source" else 0,
                                     hold_if=True)
        first, second = ("xp", "xn") if drive == "source" else ("rfp", "rfn")
        net.drive(first, 0.5)
        net.drive(second, -0.5)
        v = net.solve()
        on, off = switches["on"], switches["off"]
        into_p = -channel_current(v, "ifp", "lop", "sp", "0", on) - channel_current(v, "ifp", "lon", "sn", "0", off)
        into_n = -channel_current(v, "ifn", "lon", "sp", "0", off) - channel_current(v, "ifn", "lop", "sn", "0", on)
        coupled = (v["fp"] - v["sp"]) * 1j * 2 * math.pi * frequency * self.couple
        return into_p - into_n, v, 2 * coupled

    def if_impedance(self, op, frequency):
        """Differential IF impedance with the LO frozen, one switch of each pair on."""
        net, _ = self.network(op, 0.0, frequency)
        net.drive("xp", 0)
        net.drive("xn", 0)
        net.inject("ifp", 0.5)
        net.inject("ifn", -0.5)
        v = net.solve()
        return v["ifp"] - v["ifn"]

    # figures

    def bench_gm(self, op, frequency):
        """What the transconductance bench reads: LO frozen, IF held, gates driven, at the RF frequency."""
        current, _, _ = self.if_current(op, 0.0, frequency, drive="gate")
        return abs(current)

    def _switch_spectra(self, op, if_offset, trajectory, what):
        """Both switches of a pair along the source trajectory, and the LO harmonics of their conductances."""
        d = self.design
        if op.get("trajectory") is None:
            raise SizingError(f"{self.corner.name}: {what} needs the LO running")
        steps = TRAJECTORY_STEPS
        phases = np.arange(steps) * 2 * math.pi / steps
        source = op["trajectory"] if trajectory is None else trajectory
        on = self.switch.small_signal(np.maximum(op["locm"] + d.lo_amplitude * np.cos(phases) - source, 0.0),
                                      op["if_node"] + if_offset / 2 - source, source)
        off = self.switch.small_signal(np.maximum(op["locm"] - d.lo_amplitude * np.cos(phases) - source, 0.0),
                                       op["if_node"] - if_offset / 2 - source, source)
        first = on["gm"] + on["gmb"] + on["gds"]
        second = off["gm"] + off["gmb"] + off["gds"]
        pair = np.fft.fft(first + second) / steps
        difference = np.fft.fft(first - second) / steps
        switch_caps = float(np.mean(on["cgs"] + on["csb"] + off["cgs"] + off["csb"]))
        return on, off, pair, difference, switch_caps

    def _sideband_matrix(self, op, frequency, orders, pair, switch_caps):
        """Admittance of the switch-source node between its LO sidebands frequency + k lo, k in orders: the
        linear part at each sideband on the diagonal, the switch pair's conductance harmonics across."""
        steps = TRAJECTORY_STEPS
        matrix = np.zeros((len(orders), len(orders)), complex)
        for row, order in enumerate(orders):
            sideband = frequency + order * self.lo_hz
            matrix[row, row] += (self.source_admittance(op, sideband, "differential")
                                 + 1j * 2 * math.pi * sideband * switch_caps)
            for column, other in enumerate(orders):
                matrix[row, column] += pair[(order - other) % steps]
        return matrix

    def voltage_gain(self, op, rf_hz, if_offset=0.0, trajectory=None):
        """Conversion voltage gain: the IF current per volt of source EMF into the running IF impedance."""
        if_hz = abs(self.lo_hz - rf_hz)
        return (self.conversion(op, rf_hz, if_offset=if_offset, trajectory=trajectory)[0]
                * abs(self.running_if_impedance(op, if_hz, if_offset=if_offset, trajectory=trajectory)))

    def conversion(self, op, rf_hz, if_offset=0.0, trajectory=None):
        """IF current per volt of source EMF, from the conversion matrix of the switch-source node.

        The switches are time-varying conductances along the large-signal trajectory of their source
        node. Everything else on that node is a linear admittance, taken at each sideband rf + k lo
        (k even, because the node moves at twice the LO). The node's sideband voltages are solved
        together, and the IF current is the LO's odd harmonics of the pair's difference applied to them.
        The RF and LO frequencies are close, so the node's capacitance does not settle within an LO
        phase, which a phase-by-phase solution of the network at the RF would assume.
        """
        _, _, pair, difference, switch_caps = self._switch_spectra(op, if_offset, trajectory, "the conversion")
        steps = TRAJECTORY_STEPS
        orders = list(range(-SIDEBANDS, SIDEBANDS + 1, 2))
        matrix = self._sideband_matrix(op, rf_hz, orders, pair, switch_caps)
        injected = np.zeros(len(orders), complex)
        injected[orders.index(0)] = norton_current(self, op, rf_hz)
        voltages = np.linalg.solve(matrix, injected)
        current = 2 * sum(difference[(-1 - order) % steps] * voltage for order, voltage in zip(orders, voltages))
        return abs(current), orders, voltages

    def running_if_impedance(self, op, frequency, if_offset=0.0, trajectory=None):
        """Differential IF impedance with the LO running, the quad's time-averaged loading counted.

        An IF voltage drives each switch through its drain conductance, and the switch-source nodes carry
        that current back to the other IF node through the other switch of the pair, so the quad shunts
        the IF port, most at the crossing and with a switch in triode. The switch-source voltage has odd
        LO sidebands here, because the two IF nodes swing in opposite senses.
        """
        on, off, pair, difference, switch_caps = self._switch_spectra(op, if_offset, trajectory,
                                                                      "the running IF impedance")
        steps = TRAJECTORY_STEPS
        drive = np.fft.fft((on["gds"] - off["gds"]) / 2) / steps
        outputs = np.fft.fft(on["gds"] + off["gds"]) / steps

        orders = list(range(-SIDEBANDS - 1, SIDEBANDS + 2, 2))
        matrix = self._sideband_matrix(op, frequency, orders, pair, switch_caps)
        injected = np.array([drive[order % steps] for order in orders], complex)
        voltages = np.linalg.solve(matrix, injected)
        quad = outputs[0] - 2 * sum(difference[(-order) % steps] * voltage for order, voltage in zip(orders, voltages))

        omega = 2 * math.pi * frequency
        rest = 1 / self.load_ohm + self.bleed_conductance(op) + 2j * omega * self.if_cap + 1j * omega * (self.cm_cap + self.wiring_if
                                                                              + self.bleed_capacitance(op))
        return 1 / (rest + quad)

    def if_corner(self, op, low_hz=1e6, high_hz=1e9):
        reference = abs(self.if_impedance(op, REFERENCE_HZ))
        target = reference / math.sqrt(2)
        if abs(self.if_impedance(op, high_hz)) > target:
            raise SizingError(f"{self.corner.name}: the IF response has not dropped 3 dB by {high_hz:g} Hz")
        low, high = math.log(low_hz), math.log(high_hz)
        for _ in range(32):
            middle = 0.5 * (low + high)
            if abs(self.if_impedance(op, math.exp(middle))) > target:
                low = middle
            else:
                high = middle
        return math.exp(0.5 * (low + high))

    def doublet_sweep(self, op, span=SWEEP_SPAN_V, points=SWEEP_POINTS):
        """Static differential drain current of the doublet against differential input, tails at their mirror."""
        rfcm = op["rfcm"]
        drain = op["fold_node"]
        key = ("doublet sweep", self.unit.key, self.large.key, self.tail.key, rfcm, drain, op["nbias_vgs"], span,
               points)
        if key in _SHARED:
            inputs, output = _SHARED[key]
            return inputs.copy(), output.copy()
        inputs = np.linspace(-span, span, points)

        def pair(unit_gate, large_gate):
            low = np.full(unit_gate.shape, 0.05)
            high = np.minimum(np.maximum(unit_gate, large_gate), drain - 0.05)
            for _ in range(BISECTION_STEPS):
                middle = 0.5 * (low + high)
                unit = self.unit.current(np.maximum(unit_gate - middle, 0), drain - middle, middle)
                large = self.large.current(np.maximum(large_gate - middle, 0), drain - middle, middle)
                above = unit + large > self.tail.current(op["nbias_vgs"], middle)
                low = np.where(above, middle, low)
                high = np.where(above, high, middle)
            node = 0.5 * (low + high)
            unit = self.unit.current(np.maximum(unit_gate - node, 0), drain - node, node)
            large = self.large.current(np.maximum(large_gate - node, 0), drain - node, node)
            return unit, large

        # pair a: unit on rfp into fp, large on rfn into fn; pair b the other way round, both solved at once
        unit, large = pair(np.concatenate([rfcm + inputs / 2, rfcm - inputs / 2]),
                           np.concatenate([rfcm - inputs / 2, rfcm + inputs / 2]))
        unit_a, unit_b = unit[:points], unit[points:]
        large_a, large_b = large[:points], large[points:]
        output = (unit_a + large_b) - (large_a + unit_b)
        _share(key, (inputs.copy(), output.copy()))
        return inputs, output

    def quad_cubic(self, op):
        """b3/b1 of the quad's differential output against the signal current into it (first LO harmonic)."""
        phases = np.linspace(0.0, math.pi, PHASES)
        signal = np.linspace(-QUAD_SPAN, QUAD_SPAN, QUAD_POINTS) * op["sink_current"]
        grid_phase, grid_signal = np.meshgrid(phases, signal, indexing="ij")
        outputs = []
        for sign in (1, -1):
            total = (op["sink_current"] + sign * grid_signal / 2).ravel()
            _, first, second = self.switch_sources(op, grid_phase.ravel(), pair_current=total)
            outputs.append((first - second).reshape(grid_phase.shape))
        output = outputs[0] - outputs[1]
        linear = np.empty(len(phases))
        cubic = np.empty(len(phases))
        basis = np.stack([signal, signal**3, signal**5], axis=1)
        for index in range(len(phases)):
            solution, *_ = np.linalg.lstsq(basis, output[index], rcond=None)
            linear[index], cubic[index] = solution[0], solution[1]
        first_linear = 2 / math.pi * np.trapezoid(linear * np.cos(phases), phases)
        first_cubic = 2 / math.pi * np.trapezoid(cubic * np.cos(phases), phases)
        return first_cubic / first_linear

    def source_admittance(self, op, frequency, mode):
        """Admittance seen from sp into everything but its switches, differential or common mode."""
        net, _ = self.network(op, 0.0, frequency, without_switches=True)
        net.drive("xp", 0)
        net.drive("xn", 0)
        net.inject("sp", 1.0)
        net.inject("sn", 1.0 if mode == "common" else -1.0)
        return 1.0 / net.solve()["sp"]

    def division_cubic(self, op, rf_hz, beat_hz):
        """a3/a1 of the current through the on switches against the doublet's current, with the LO frozen.

        The switch pair is a memoryless conductance f(v) = g1 v + g2 v^2 + g3 v^3 from its common
        source into the rest of the network, whose admittance Y shunts part of the RF current.
        Two-tone Volterra analysis of that node gives the switch current a cubic ratio
        Y eps Z^3 / g1, with Z = 1 / (Y + g1) at the RF frequency and
        eps = g3 - (2/3) g2^2 (2 Z(beat) + Z(2 rf)), the second-order terms seen in common mode.
        """
        d = self.design
        gate_on = op["locm"] + d.lo_amplitude
        gate_off = op["locm"] - d.lo_amplitude
        centre = float(self.source_at(op, [0.0])[0])
        offsets = np.linspace(-0.03, 0.03, 13)
        nodes = centre + offsets
        pair = (self.switch.current(np.maximum(gate_on - nodes, 0), op["if_node"] - nodes, nodes)
                + self.switch.current(np.maximum(gate_off - nodes, 0), op["if_node"] - nodes, nodes))
        # current that the pair takes away from the node as its voltage rises
        taken = -(pair - np.interp(centre, nodes, pair))
        fit = np.polynomial.polynomial.polyfit(offsets, taken, 4)
        g1, g2, g3 = fit[1], fit[2], fit[3]

        def impedance(frequency, mode):
            return 1.0 / (self.source_admittance(op, frequency, mode) + g1)

        shunt = self.source_admittance(op, rf_hz, "differential")
        z_rf = 1.0 / (shunt + g1)
        epsilon = g3 - 2 / 3 * g2**2 * (2 * impedance(beat_hz, "common") + impedance(2 * rf_hz, "common"))
        return shunt * epsilon * z_rf**3 / g1

    def swing_cubic(self, op, rf_hz):
        """Relative change of the conversion per volt squared of differential IF swing.

        The IF swing is slow against the LO, so each pair sees its two drains displaced in opposite
        senses for many LO periods; the pair's trajectory and conversion are solved again there. A switch
        near triode at the LO peak makes this the largest term at a low supply.
        """
        centre = self.voltage_gain(op, rf_hz)
        shifted = []
        for offset in (SWING_STEP_V, -SWING_STEP_V):
            trajectory = self.source_trajectory(op, op["trajectory"], if_offset=offset)
            shifted.append(self.voltage_gain(op, rf_hz, if_offset=offset, trajectory=trajectory))
        return (0.5 * sum(shifted) / centre - 1) / SWING_STEP_V**2

    def stack(self, op, if_swing=0.0):
        """VDS above the saturation estimate of every device in the signal path, the quad at its crossing and
        the on switch at the LO peak, and the bleed source's VSD less the IF swing of one side (if_swing)."""
        c, d = self.corner, self.design
        crossing, _, _ = self.switch_sources(op, [math.pi / 2])
        balanced = float(crossing[0])
        if op.get("trajectory") is None:
            phases = np.array([0.0, math.pi / 2])
            sources, _, _ = self.switch_sources(op, phases)
        else:
            phases = np.arange(TRAJECTORY_STEPS) * 2 * math.pi / TRAJECTORY_STEPS
            sources = op["trajectory"]
        gates = op["locm"] + d.lo_amplitude * np.cos(phases)
        vds_doublet = op["fold_node"] - op["tail_node"]
        fold_vsg = self.fold.vgs_for(op["tail_current"], c.vdd - op["fold_node"])
        switch_margins = (op["if_node"] - sources
                          - self.switch.vdsat(np.maximum(gates - sources, 0.0), op["if_node"] - sources, sources))
        sink_margins = sources - self.sink.vdsat(np.full(sources.shape, op["nbias_vgs"]), sources)
        margins = {
            "tail": op["tail_node"] - self.tail.vdsat(op["nbias_vgs"], op["tail_node"]),
            "doublet": vds_doublet - self.unit.vdsat(op["unit_vgs"], vds_doublet, op["tail_node"]),
            "fold": c.vdd - op["fold_node"] - self.fold.vdsat(fold_vsg, c.vdd - op["fold_node"]),
            "sink": float(np.min(sink_margins)),
            # switches at the crossing, where the pair steers as a differential pair
            "switch": op["if_node"] - balanced - self.switch.vdsat(op["locm"] - balanced, op["if_node"] - balanced,
                                                                   balanced),
            # the lop switch over the LO period, its least margin near the LO peak
            "switch_peak": float(np.min(switch_margins)),
        }
        bleed = self.bleed_elements(op)
        if bleed is not None:
            margins["bleed"] = bleed["vsd"] - self.bleed.vdsat(bleed["vsg"], bleed["vsd"]) - if_swing
        return margins


def norton_current(core, op, rf_hz):
    """Current into sp and out of sn per volt of source EMF with both held at AC ground."""
    net, _ = core.network(op, 0.0, rf_hz, without_switches=True)
    net.drive("xp", 0.5)
    net.drive("xn", -0.5)
    net.drive("sp", 0)
    net.drive("sn", 0)
    v = net.solve()
    return (v["fp"] - v["sp"]) * 1j * 2 * math.pi * rf_hz * core.couple


def evaluate(design, corner, state, passives, rf_hz=2.09e9, lo_hz=2.1e9, wiring_source=30e-15, wiring_if=30e-15,
             tables="build/gmid", linearity_terms=True, plate=0.0, plate_check=0.0):
    """Every predicted figure of the core at one corner for one bias state (nbias_vgs, rfcm, locm, supply,
    and the bleed current where the bias cell gives it).

    With plate_check, the gain is also solved with that much bottom-plate capacitance on each switch
    source (gain_plates_db), which the schematic does not have and extraction will.
    """
    if "bleed" in state:
        design = replace(design, bleed_current=state["bleed"])
    core = Core(design, corner, passives, wiring_source, wiring_if, tables, lo_hz=lo_hz, plate=plate)
    op = core.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"])
    op["corner_vdd"] = corner.vdd
    result = {"corner": corner.name, "load_ohm": core.load_ohm, "tail_ma": op["tail_current"] * 1e3,
              "quad_ma": op["sink_current"] * 1e3, "rfcm_v": op["rfcm"], "locm_v": op["locm"]}

    # gain
    voltage_gain = core.voltage_gain(op, rf_hz)
    result["gain_db"] = 20 * math.log10(voltage_gain)
    if plate_check:
        plated = Core(design, corner, passives, wiring_source, wiring_if, tables, lo_hz=lo_hz, plate=plate + plate_check)
        plated_op = plated.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"])
        result["gain_plates_db"] = 20 * math.log10(plated.voltage_gain(plated_op, rf_hz))

    # the IF band and the transconductance bench hold the LO at its peak
    frozen = core.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"], lo="frozen")
    result["bench_gm_ms"] = core.bench_gm(frozen, rf_hz) * 1e3
    inputs, output = core.doublet_sweep(op, span=1e-3, points=3)
    doublet_gm = (output[-1] - output[0]) / (inputs[-1] - inputs[0])
    result["doublet_gm_ms"] = doublet_gm * 1e3
    result["expression_gain_db"] = expressions.conversion_gain_db(doublet_gm, core.load_ohm)

    # current
    result["idd_ma"] = (2 * op["tail_current"] + 2 * op["sink_current"] + state["supply"]) * 1e3

    # IF corner
    result["if_corner_mhz"] = core.if_corner(frozen) / 1e6

    # stack
    # one IF node's peak with both tones of the two-tone bench in phase
    result["if_swing_v"] = voltage_gain * linearity.source_emf(TWOTONE_PIN_DBM, linearity.SOURCE_OHM)
    margins = core.stack(op, result["if_swing_v"])
    worst = min(margins, key=margins.get)
    result["stack_margin_v"] = margins[worst]
    result["stack_device"] = worst
    result["switch_margin_v"] = margins["switch_peak"]
    result["bleed_margin_v"] = margins.get("bleed", math.nan)
    result["bleed_ma"] = design.bleed_current * 1e3
    result["if_level_v"] = op["if_node"]

    # noise figure, expression (2) with the unit device's overdrive and noise factor
    unit = core.unit.small_signal(op["unit_vgs"], op["fold_node"] - op["tail_node"], op["tail_node"])
    overdrive = op["unit_vgs"] - unit["vth"]
    result["overdrive_v"] = overdrive
    if overdrive > 0:
        result["nf_db"] = expressions.noise_figure_db(unit["gamma"], core.load_ohm, op["tail_current"],
                                                      design.lo_amplitude, overdrive)
        result["switch_ratio"] = expressions.switch_ratio(overdrive, design.lo_amplitude)
    else:
        result["nf_db"] = math.nan
        result["switch_ratio"] = math.nan

    if linearity_terms:
        inputs, output = core.doublet_sweep(op)
        fit = linearity.static_fit(inputs, output, SWEEP_SPAN_V)
        doublet_ratio = fit[3] / fit[1]
        into_quad, _, _ = core.if_current(op, 0.0, rf_hz)
        quad_ratio = core.quad_cubic(op) * abs(into_quad) ** 2
        swing_ratio = core.swing_cubic(op, rf_hz) * voltage_gain**2
        division_ratio = core.division_cubic(op, rf_hz, abs(rf_hz - lo_hz)) * abs(norton_current(core, op, rf_hz)) ** 2
        terms = {"doublet": doublet_ratio, "quad": quad_ratio, "division": division_ratio, "swing": swing_ratio}
        for name, ratio in terms.items():
            result[f"iip3_{name}_dbm"] = (expressions.intercept_dbm(math.sqrt(4 / 3 / abs(ratio)))
                                          if ratio else math.inf)
        result["iip3_dbm"] = expressions.intercept_dbm(expressions.combine_intercepts(list(terms.values())))
        result["terms"] = terms
        try:
            theta = expressions.theta_from_gm_id(unit["gm_id"], overdrive)
            result["iip3_expression_dbm"] = expressions.intercept_dbm(
                math.sqrt(expressions.intercept_squared(overdrive, theta)))
        except expressions.ExpressionError:
            result["iip3_expression_dbm"] = math.nan
    return result, op, core


def servo_state(design, corner, passives, gm_target, tables="build/gmid", bias_supply=0.0, levels=None):
    """Bias state of an ideal constant-gm servo: nbias set so that the doublet gm equals gm_target.

    rfcm and locm follow the study's stand-ins, a replica of the unit device at its density on
    rfcm_level x T / 300 K and a switch finger at the quad density on locm_level, unless levels
    gives them as a dict with rfcm and locm in volts.
    """
    core = Core(design, corner, passives, tables=tables)
    level = design.rfcm_level * (corner.temp + 273.15) / ROOM_K

    def state_for(nbias):
        current = core.tail.current(nbias, 0.15)
        rfcm = level + core.unit.vgs_for(current / (1 + design.ratio), 0.4, level)
        sink = core.sink.current(nbias, 0.2)
        finger = Device(NMOS, design.switch_width_um / design.switch_fingers, design.switch_length_um,
                        corner.process, corner.temp, tables)
        locm = design.locm_level + finger.vgs_for(sink / design.switch_fingers, 0.3, design.locm_level)
        if levels:
            rfcm, locm = levels["rfcm"], levels["locm"]
        return {"nbias_vgs": nbias, "rfcm": rfcm, "locm": locm, "supply": bias_supply}

    def gm_at(nbias):
        state = state_for(nbias)
        op = core.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"])
        op["corner_vdd"] = corner.vdd
        inputs, output = core.doublet_sweep(op, span=1e-3, points=3)
        return (output[-1] - output[0]) / (inputs[-1] - inputs[0])

    # secant steps on log gm against log current from the design current, which converge in a
    # handful of operating points; gm goes roughly as the square root of the current
    def clamp(current):
        return min(max(current, 0.2e-3), 2.0e-3)

    try:
        previous = design.tail_current
        previous_gm = gm_at(core.tail.vgs_for(previous, 0.15))
        current = clamp(previous * (gm_target / previous_gm) ** (1 / 0.6))
        for _ in range(20):
            gm = gm_at(core.tail.vgs_for(current, 0.15))
            if abs(gm / gm_target - 1) < 1e-5:
                return state_for(core.tail.vgs_for(current, 0.15))
            slope = math.log(gm / previous_gm) / math.log(current / previous) if current != previous else 0.6
            previous, previous_gm = current, gm
            current = clamp(current * (gm_target / gm) ** (1 / max(slope, 0.05)))
    except SizingError as error:
        raise SizingError(f"{corner.name}: the servo left the tables on its way to a doublet gm of "
                          f"{gm_target * 1e3:.3f} mS ({error})") from None
    raise SizingError(f"{corner.name}: no tail current from 0.2 to 2 mA gives a doublet gm of "
                      f"{gm_target * 1e3:.3f} mS")


def ratio_sweep(design, corner, passives, state, ratios=(1, 2, 3, 4, 5, 6, 8), span=0.2, points=81,
                tables="build/gmid"):
    """Doublet gm against differential input for each ratio K at the same zero-input gm and unit density.

    The tail current of each K is scaled by 4K/(1+K)^2 so that every doublet reaches the design's gm,
    and the tail width with it, so that the tails keep their density.
    """
    rows = []
    reference = Core(design, corner, passives, tables=tables)
    op = reference.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"])
    base_share = 4 * design.ratio / (1 + design.ratio) ** 2
    for ratio in ratios:
        share = 4 * ratio / (1 + ratio) ** 2
        scale = base_share / share
        unit_width = design.unit_width_um * scale * (1 + design.ratio) / (1 + ratio)
        trial = replace(design, ratio=ratio, unit_width_um=unit_width, tail_width_um=design.tail_width_um * scale)
        core = Core(trial, corner, passives, tables=tables)
        inputs, output = core.doublet_sweep(op, span=span, points=points)
        # gm from the odd terms of a fit, because the tables' 20 mV VGS grid makes a numerical slope ragged
        fit = linearity.static_fit(inputs, output, span, order=7)
        odd = np.polynomial.polynomial.polyder(fit)
        gm = np.polynomial.polynomial.polyval(inputs, odd)
        centre = odd[0]
        inside = np.abs(gm / centre - 1) <= 0.01
        edge = points // 2
        while edge + 1 < points and inside[edge + 1] and inside[points - 1 - (edge + 1)]:
            edge += 1
        fit = linearity.static_fit(inputs, output, SWEEP_SPAN_V)
        rows.append({
            "ratio": ratio, "tail_ma": op["tail_current"] * scale * 1e3, "gm_ms": centre * 1e3,
            "flat_mv": inputs[edge] * 1e3, "iip3_dbm": expressions.intercept_dbm(math.sqrt(4 / 3 / abs(fit[3] / fit[1]))),
        })
    return rows
